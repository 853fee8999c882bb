tauwake reference and feedback path delays against the 1.2 V rail
.param dvdd=0.06 t_ref=2n t_clock=1.52n t_run=1.2n t_supply=6n t_return=9.3n t_stop=12.2n t_step=8p
.include $ROOT/benches/supply_paths_circuit.sp

.options method=trap
.tran {t_step} {t_stop} 0 {t_step}

.control
run
set filetype=binary
write supply_paths.raw
.endc
.end
