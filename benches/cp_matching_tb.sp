* charge pump matching, dual-compensated against plain
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/cp_plain.sp

* set the supplies and the bias fixtures
vsupply vdd 0 {vdd}
vref vref_cp 0 {0.25*vdd}
ibias_dual ibias_dual 0 20u
ibias_plain ibias_plain 0 20u

* hold both outputs at one level, each through its own sense source
vlevel level 0 0.6
vsense_dual out_dual level 0
vsense_plain out_plain level 0

* drive the enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* hold the detector outputs, both switches open
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xdual up upb dn dnb vref_cp ibias_dual en out_dual vdd 0 cp_dual
xplain upb dn ibias_plain en out_plain vdd 0 cp_plain

.control
op
set supply = "$&v(vdd)"

* sweep out with up on
echo "sweeping out from 0.1 to 1.1 V, up on"
alter vup dc = $supply
alter vupb dc = 0
dc vlevel 0.1 1.1 0.01
let iup_dual = vsense_dual#branch
let iup_plain = vsense_plain#branch
set up_plot = $curplot

* sweep out with dn on
echo "sweeping out from 0.1 to 1.1 V, dn on"
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vlevel 0.1 1.1 0.01
let idn_dual = -vsense_dual#branch
let idn_plain = -vsense_plain#branch

* write both sweeps on the second sweep's scale
let iup_dual = {$up_plot}.iup_dual
let iup_plain = {$up_plot}.iup_plain
wrdata pump_matching.txt iup_dual idn_dual iup_plain idn_plain
echo "wrote pump_matching.txt"
.endc
.end
