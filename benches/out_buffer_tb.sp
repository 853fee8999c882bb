cml output buffer into the serializer clock load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fin=10.3125g
.param amp=0.6
.param tstop=2n
.csparam fin={fin}
.csparam tstop={tstop}

* supply the buffer
vvdd vdd 0 {vdd}
vvcc_o vcc_o 0 {vcc}
vvcc_b vcc 0 {vcc}

* make vb_cml with the unit-tail fixture
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=2.84u

* drive from a tank stand-in, 10 ohm per side
vsp sp 0 sin({vcc} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcc} {amp} {fin} 0 0 180)
rsp sp src_p 10
rsn sn src_n 10

* hold en high
ven en 0 pwl(0 {vdd} 1 {vdd})
xbufen en_i en vdd 0 sg13g2_buf_1

* load the buffer like the serializer clock input
xbuf src_p src_n clk_p clk_n en_i vb_cml vcc_o vdd 0 out_buffer
cload_p clk_p 0 150f
cload_n clk_n 0 150f

.control
let step = 1/(50*fin)
echo running the transient
tran $&step $&tstop 0 $&step
echo measuring

* measure the differential swing over the last ten cycles
let from = tstop - 10/fin
let dout = v(clk_p) - v(clk_n)
meas tran out_max max dout from=$&from to=$&tstop
meas tran out_min min dout from=$&from to=$&tstop
let swing_mv = 1000*(out_max - out_min)
print swing_mv

* measure the output common mode and current
meas tran cm_avg avg v(clk_p) from=$&from to=$&tstop
meas tran i_buf avg i(vvcc_o) from=$&from to=$&tstop
let out_cm_v = cm_avg
let current_ma = -1000*i_buf
print out_cm_v
print current_ma

* find the largest npn vce and forward vbc
let vce_max = 0
let vbc_max = -10
let peak = vecmax(v(xbuf.nsink) - v(xbuf.ed))
if peak > vce_max
  let vce_max = peak
  set vce_at = xbuf.xqd
end
let peak = vecmax(v(xbuf.vbt) - v(xbuf.nsink))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xbuf.xqd
end
let peak = vecmax(v(clk_n) - v(xbuf.et))
if peak > vce_max
  let vce_max = peak
  set vce_at = xbuf.xqp
end
let peak = vecmax(v(xbuf.bp) - v(clk_n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xbuf.xqp
end
let peak = vecmax(v(clk_p) - v(xbuf.et))
if peak > vce_max
  let vce_max = peak
  set vce_at = xbuf.xqn
end
let peak = vecmax(v(xbuf.bn) - v(clk_p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xbuf.xqn
end
let peak = vecmax(v(xbuf.et) - v(xbuf.eet))
if peak > vce_max
  let vce_max = peak
  set vce_at = xbuf.xqt
end
let peak = vecmax(v(xbuf.vbt) - v(xbuf.et))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xbuf.xqt
end
print vce_max
echo "largest vce at $vce_at"
print vbc_max
echo "largest vbc at $vbc_at"
.endc
.end
