tauwake reference and feedback path noise at the bias points of their edges
.param dvdd=0 t_ref=2n t_clock=1.52n t_run=1.2n t_supply=1 t_return=2 t_stop=12.2n t_step=8p
.include $ROOT/benches/supply_paths_circuit.sp

* hold every node of the paths at its value on the edge through a large inductor
.include path_points.inc

.end
