cml divider chain from the tank to 625 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fin=10g
.param amp=0.6
.param trun=1n
.param tstop=7n
.csparam fin={fin}
.csparam trun={trun}
.csparam tstop={tstop}

* supply each block from its own vcc source
vvdd vdd 0 {vdd}
vvcc_f vcc_f 0 {vcc}
vvcc_2 vcc_2 0 {vcc}
vvcc_3 vcc_3 0 {vcc}
vvcc_4 vcc_4 0 {vcc}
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

* hold en high and release run after the hold
ven en 0 pwl(0 {vdd} 1 {vdd})
vrun run 0 pulse(0 {vdd} {trun} 20p 20p 1 2)
xbufen en_i en vdd 0 sg13g2_buf_1
xbufrun run_i run vdd 0 sg13g2_buf_1

* chain the dividers
xfront src_p src_n f1p f1n run_i en_i vb_cml vcc_f vdd 0 div_front
xdiv2 f1p f1n d2p d2n run_i en_i vb_cml vcc_2 vdd 0 cml_div2
xdiv3 d2p d2n d3p d3n run_i en_i vb_cml vcc_3 vdd 0 cml_div2
xdiv4 d3p d3n d4p d4n run_i en_i vb_cml vcc_4 vdd 0 cml_div2

* load the last stage like the cml2cmos input
cload_p d4p 0 5f
cload_n d4n 0 5f

.control
let step = 1/(50*fin)
echo running the transient
tran $&step $&tstop 0 $&step
echo measuring
let din = v(src_p) - v(src_n)
let d1 = v(f1p) - v(f1n)
let d2 = v(d2p) - v(d2n)
let d3 = v(d3p) - v(d3n)
let d4 = v(d4p) - v(d4n)

* check the reset state just before release
meas tran reset_f1_v find d1 at=0.9n
meas tran reset_d2_v find d2 at=0.9n
meas tran reset_d3_v find d3 at=0.9n
meas tran reset_d4_v find d4 at=0.9n

* measure each stage's frequency after the release
let td = trun + 0.2n
meas tran t1a when d1=0 rise=3 td=$&td
meas tran t1b when d1=0 rise=8 td=$&td
let f1_ghz = 5e-9/(t1b - t1a)
meas tran t2a when d2=0 rise=2 td=$&td
meas tran t2b when d2=0 rise=5 td=$&td
let f2_ghz = 3e-9/(t2b - t2a)
meas tran t3a when d3=0 rise=1 td=$&td
meas tran t3b when d3=0 rise=3 td=$&td
let f3_ghz = 2e-9/(t3b - t3a)
meas tran t4a when d4=0 rise=1 td=$&td
meas tran t4b when d4=0 rise=2 td=$&td
let f4_ghz = 1e-9/(t4b - t4a)
print f1_ghz
print f2_ghz
print f3_ghz
print f4_ghz

* Walk back from a last-stage edge through the falling clock edges that caused it.
let tref = t4b
let i = length(time) - 1
while time[i] > tref
  let i = i - 1
end
dowhile d3[i] > 0 or d3[i-1] < 0
  let i = i - 1
end
dowhile d2[i] > 0 or d2[i-1] < 0
  let i = i - 1
end
dowhile d1[i] > 0 or d1[i-1] < 0
  let i = i - 1
end
dowhile din[i] > 0 or din[i-1] < 0
  let i = i - 1
end
let tin = time[i-1] + (time[i] - time[i-1]) * din[i-1] / (din[i-1] - din[i])
let chain_delay_ps = (tref - tin) * 1e12
print chain_delay_ps

* average each block's supply current over one last-stage period
meas tran i_front avg i(vvcc_f) from=$&t4a to=$&t4b
meas tran i_div2 avg i(vvcc_2) from=$&t4a to=$&t4b
meas tran i_div3 avg i(vvcc_3) from=$&t4a to=$&t4b
meas tran i_div4 avg i(vvcc_4) from=$&t4a to=$&t4b
let i_front_ma = -1000*i_front
let i_div2_ma = -1000*i_div2
let i_div3_ma = -1000*i_div3
let i_div4_ma = -1000*i_div4
print i_front_ma
print i_div2_ma
print i_div3_ma
print i_div4_ma

* measure the last stage's output levels
meas tran d4p_max max v(d4p) from=$&t4a to=$&t4b
meas tran d4p_min min v(d4p) from=$&t4a to=$&t4b
let out_high_v = d4p_max
let out_swing_mv = 1000*(d4p_max - d4p_min)
let out_cm_v = (d4p_max + d4p_min)/2
print out_high_v
print out_swing_mv
print out_cm_v

* find the largest npn vce and forward vbc
let vce_max = 0
let vbc_max = -10
let peak = vecmax(v(xfront.nsink) - v(xfront.ed))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqd
end
let peak = vecmax(v(xfront.vbt) - v(xfront.nsink))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqd
end
let peak = vecmax(v(xfront.ckn) - v(xfront.eb))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqbp
end
let peak = vecmax(v(xfront.bp) - v(xfront.ckn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqbp
end
let peak = vecmax(v(xfront.ckp) - v(xfront.eb))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqbn
end
let peak = vecmax(v(xfront.bn) - v(xfront.ckp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqbn
end
let peak = vecmax(v(xfront.eb) - v(xfront.ebt))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqbt1
end
let peak = vecmax(v(xfront.vbt) - v(xfront.eb))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqbt1
end
let peak = vecmax(v(xfront.md) - v(xfront.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqcm1
end
let peak = vecmax(v(xfront.ckp) - v(xfront.md))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqcm1
end
let peak = vecmax(v(xfront.mh) - v(xfront.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqcm2
end
let peak = vecmax(v(xfront.ckn) - v(xfront.mh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqcm2
end
let peak = vecmax(v(xfront.mqn) - v(xfront.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqdm1
end
let peak = vecmax(v(f1n) - v(xfront.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqdm1
end
let peak = vecmax(v(xfront.mqp) - v(xfront.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqdm2
end
let peak = vecmax(v(f1p) - v(xfront.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqdm2
end
let peak = vecmax(v(xfront.mqn) - v(xfront.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqhm1
end
let peak = vecmax(v(xfront.mqp) - v(xfront.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqhm1
end
let peak = vecmax(v(xfront.mqp) - v(xfront.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqhm2
end
let peak = vecmax(v(xfront.mqn) - v(xfront.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqhm2
end
let peak = vecmax(v(xfront.tm) - v(xfront.etm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqtm
end
let peak = vecmax(v(xfront.vbt) - v(xfront.tm))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqtm
end
let peak = vecmax(v(xfront.sd) - v(xfront.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqcs1
end
let peak = vecmax(v(xfront.ckn) - v(xfront.sd))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqcs1
end
let peak = vecmax(v(xfront.sh) - v(xfront.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqcs2
end
let peak = vecmax(v(xfront.ckp) - v(xfront.sh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqcs2
end
let peak = vecmax(v(f1n) - v(xfront.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqds1
end
let peak = vecmax(v(xfront.mqp) - v(f1n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqds1
end
let peak = vecmax(v(f1p) - v(xfront.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqds2
end
let peak = vecmax(v(xfront.mqn) - v(f1p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqds2
end
let peak = vecmax(v(f1n) - v(xfront.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqhs1
end
let peak = vecmax(v(f1p) - v(f1n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqhs1
end
let peak = vecmax(v(f1p) - v(xfront.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqhs2
end
let peak = vecmax(v(f1n) - v(f1p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqhs2
end
let peak = vecmax(v(xfront.ts) - v(xfront.ets))
if peak > vce_max
  let vce_max = peak
  set vce_at = xfront.xqts
end
let peak = vecmax(v(xfront.vbs) - v(xfront.ts))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xfront.xqts
end
let peak = vecmax(v(vcc_2) - v(xdiv2.cp))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqf1
end
let peak = vecmax(v(f1p) - v(vcc_2))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqf1
end
let peak = vecmax(v(vcc_2) - v(xdiv2.cn))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqf2
end
let peak = vecmax(v(f1n) - v(vcc_2))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqf2
end
let peak = vecmax(v(xdiv2.cp) - v(xdiv2.es1))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqs1
end
let peak = vecmax(v(xdiv2.vbt) - v(xdiv2.cp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqs1
end
let peak = vecmax(v(xdiv2.cn) - v(xdiv2.es2))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqs2
end
let peak = vecmax(v(xdiv2.vbt) - v(xdiv2.cn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqs2
end
let peak = vecmax(v(xdiv2.md) - v(xdiv2.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqcm1
end
let peak = vecmax(v(xdiv2.cp) - v(xdiv2.md))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqcm1
end
let peak = vecmax(v(xdiv2.mh) - v(xdiv2.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqcm2
end
let peak = vecmax(v(xdiv2.cn) - v(xdiv2.mh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqcm2
end
let peak = vecmax(v(xdiv2.mqn) - v(xdiv2.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqdm1
end
let peak = vecmax(v(d2n) - v(xdiv2.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqdm1
end
let peak = vecmax(v(xdiv2.mqp) - v(xdiv2.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqdm2
end
let peak = vecmax(v(d2p) - v(xdiv2.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqdm2
end
let peak = vecmax(v(xdiv2.mqn) - v(xdiv2.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqhm1
end
let peak = vecmax(v(xdiv2.mqp) - v(xdiv2.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqhm1
end
let peak = vecmax(v(xdiv2.mqp) - v(xdiv2.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqhm2
end
let peak = vecmax(v(xdiv2.mqn) - v(xdiv2.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqhm2
end
let peak = vecmax(v(xdiv2.tm) - v(xdiv2.etm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqtm
end
let peak = vecmax(v(xdiv2.vbt) - v(xdiv2.tm))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqtm
end
let peak = vecmax(v(xdiv2.sd) - v(xdiv2.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqcs1
end
let peak = vecmax(v(xdiv2.cn) - v(xdiv2.sd))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqcs1
end
let peak = vecmax(v(xdiv2.sh) - v(xdiv2.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqcs2
end
let peak = vecmax(v(xdiv2.cp) - v(xdiv2.sh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqcs2
end
let peak = vecmax(v(d2n) - v(xdiv2.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqds1
end
let peak = vecmax(v(xdiv2.mqp) - v(d2n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqds1
end
let peak = vecmax(v(d2p) - v(xdiv2.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqds2
end
let peak = vecmax(v(xdiv2.mqn) - v(d2p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqds2
end
let peak = vecmax(v(d2n) - v(xdiv2.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqhs1
end
let peak = vecmax(v(d2p) - v(d2n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqhs1
end
let peak = vecmax(v(d2p) - v(xdiv2.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqhs2
end
let peak = vecmax(v(d2n) - v(d2p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqhs2
end
let peak = vecmax(v(xdiv2.ts) - v(xdiv2.ets))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv2.xqts
end
let peak = vecmax(v(xdiv2.vbs) - v(xdiv2.ts))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv2.xqts
end
let peak = vecmax(v(vcc_3) - v(xdiv3.cp))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqf1
end
let peak = vecmax(v(d2p) - v(vcc_3))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqf1
end
let peak = vecmax(v(vcc_3) - v(xdiv3.cn))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqf2
end
let peak = vecmax(v(d2n) - v(vcc_3))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqf2
end
let peak = vecmax(v(xdiv3.cp) - v(xdiv3.es1))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqs1
end
let peak = vecmax(v(xdiv3.vbt) - v(xdiv3.cp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqs1
end
let peak = vecmax(v(xdiv3.cn) - v(xdiv3.es2))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqs2
end
let peak = vecmax(v(xdiv3.vbt) - v(xdiv3.cn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqs2
end
let peak = vecmax(v(xdiv3.md) - v(xdiv3.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqcm1
end
let peak = vecmax(v(xdiv3.cp) - v(xdiv3.md))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqcm1
end
let peak = vecmax(v(xdiv3.mh) - v(xdiv3.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqcm2
end
let peak = vecmax(v(xdiv3.cn) - v(xdiv3.mh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqcm2
end
let peak = vecmax(v(xdiv3.mqn) - v(xdiv3.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqdm1
end
let peak = vecmax(v(d3n) - v(xdiv3.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqdm1
end
let peak = vecmax(v(xdiv3.mqp) - v(xdiv3.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqdm2
end
let peak = vecmax(v(d3p) - v(xdiv3.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqdm2
end
let peak = vecmax(v(xdiv3.mqn) - v(xdiv3.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqhm1
end
let peak = vecmax(v(xdiv3.mqp) - v(xdiv3.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqhm1
end
let peak = vecmax(v(xdiv3.mqp) - v(xdiv3.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqhm2
end
let peak = vecmax(v(xdiv3.mqn) - v(xdiv3.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqhm2
end
let peak = vecmax(v(xdiv3.tm) - v(xdiv3.etm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqtm
end
let peak = vecmax(v(xdiv3.vbt) - v(xdiv3.tm))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqtm
end
let peak = vecmax(v(xdiv3.sd) - v(xdiv3.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqcs1
end
let peak = vecmax(v(xdiv3.cn) - v(xdiv3.sd))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqcs1
end
let peak = vecmax(v(xdiv3.sh) - v(xdiv3.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqcs2
end
let peak = vecmax(v(xdiv3.cp) - v(xdiv3.sh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqcs2
end
let peak = vecmax(v(d3n) - v(xdiv3.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqds1
end
let peak = vecmax(v(xdiv3.mqp) - v(d3n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqds1
end
let peak = vecmax(v(d3p) - v(xdiv3.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqds2
end
let peak = vecmax(v(xdiv3.mqn) - v(d3p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqds2
end
let peak = vecmax(v(d3n) - v(xdiv3.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqhs1
end
let peak = vecmax(v(d3p) - v(d3n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqhs1
end
let peak = vecmax(v(d3p) - v(xdiv3.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqhs2
end
let peak = vecmax(v(d3n) - v(d3p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqhs2
end
let peak = vecmax(v(xdiv3.ts) - v(xdiv3.ets))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv3.xqts
end
let peak = vecmax(v(xdiv3.vbs) - v(xdiv3.ts))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv3.xqts
end
let peak = vecmax(v(vcc_4) - v(xdiv4.cp))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqf1
end
let peak = vecmax(v(d3p) - v(vcc_4))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqf1
end
let peak = vecmax(v(vcc_4) - v(xdiv4.cn))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqf2
end
let peak = vecmax(v(d3n) - v(vcc_4))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqf2
end
let peak = vecmax(v(xdiv4.cp) - v(xdiv4.es1))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqs1
end
let peak = vecmax(v(xdiv4.vbt) - v(xdiv4.cp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqs1
end
let peak = vecmax(v(xdiv4.cn) - v(xdiv4.es2))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqs2
end
let peak = vecmax(v(xdiv4.vbt) - v(xdiv4.cn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqs2
end
let peak = vecmax(v(xdiv4.md) - v(xdiv4.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqcm1
end
let peak = vecmax(v(xdiv4.cp) - v(xdiv4.md))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqcm1
end
let peak = vecmax(v(xdiv4.mh) - v(xdiv4.tm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqcm2
end
let peak = vecmax(v(xdiv4.cn) - v(xdiv4.mh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqcm2
end
let peak = vecmax(v(xdiv4.mqn) - v(xdiv4.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqdm1
end
let peak = vecmax(v(d4n) - v(xdiv4.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqdm1
end
let peak = vecmax(v(xdiv4.mqp) - v(xdiv4.md))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqdm2
end
let peak = vecmax(v(d4p) - v(xdiv4.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqdm2
end
let peak = vecmax(v(xdiv4.mqn) - v(xdiv4.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqhm1
end
let peak = vecmax(v(xdiv4.mqp) - v(xdiv4.mqn))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqhm1
end
let peak = vecmax(v(xdiv4.mqp) - v(xdiv4.mh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqhm2
end
let peak = vecmax(v(xdiv4.mqn) - v(xdiv4.mqp))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqhm2
end
let peak = vecmax(v(xdiv4.tm) - v(xdiv4.etm))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqtm
end
let peak = vecmax(v(xdiv4.vbt) - v(xdiv4.tm))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqtm
end
let peak = vecmax(v(xdiv4.sd) - v(xdiv4.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqcs1
end
let peak = vecmax(v(xdiv4.cn) - v(xdiv4.sd))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqcs1
end
let peak = vecmax(v(xdiv4.sh) - v(xdiv4.ts))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqcs2
end
let peak = vecmax(v(xdiv4.cp) - v(xdiv4.sh))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqcs2
end
let peak = vecmax(v(d4n) - v(xdiv4.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqds1
end
let peak = vecmax(v(xdiv4.mqp) - v(d4n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqds1
end
let peak = vecmax(v(d4p) - v(xdiv4.sd))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqds2
end
let peak = vecmax(v(xdiv4.mqn) - v(d4p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqds2
end
let peak = vecmax(v(d4n) - v(xdiv4.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqhs1
end
let peak = vecmax(v(d4p) - v(d4n))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqhs1
end
let peak = vecmax(v(d4p) - v(xdiv4.sh))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqhs2
end
let peak = vecmax(v(d4n) - v(d4p))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqhs2
end
let peak = vecmax(v(xdiv4.ts) - v(xdiv4.ets))
if peak > vce_max
  let vce_max = peak
  set vce_at = xdiv4.xqts
end
let peak = vecmax(v(xdiv4.vbs) - v(xdiv4.ts))
if peak > vbc_max
  let vbc_max = peak
  set vbc_at = xdiv4.xqts
end
print vce_max
echo "largest vce at $vce_at"
print vbc_max
echo "largest vbc at $vbc_at"
.endc
.end
