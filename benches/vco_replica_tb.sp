* varactor edge and tuning replica
.options rshunt=1e12

* supplies
vvcc vcc 0 {vcc}

* one finger group of a varactor, its channel on vchannel and its gate driven for ac
vgate gate 0 dc 1.0 ac 1
vchannel channel 0 dc 0.5
xvaractor channel gate channel 0 sg13_lv_nmos w=9u l=0.25u ng=8 rfmode=1

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* the vco's tuning replica on ib_tune, its source held at vsource
xreplica ib_tune ib_tune source 0 sg13_lv_nmos w=1.125u l=0.25u ng=1 rfmode=1
vsource source 0 0.12

.control
set numdgt=6

* Find the channel voltage at which the small-signal capacitance is halfway between its ends,
* for each gate voltage, from 10 mV steps.
let steps = 131
foreach vg 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vgate dc = $vg
  let capacitance = vector(steps)
  let index = 0
  while index lt steps
    let channel_v = index*0.01
    alter vchannel dc = $&channel_v
    ac lin 1 100meg 100meg
    let point = abs(imag(i(vgate)))/(2*pi*100e6)
    set point = "$&point"
    set done = $curplot
    setplot const
    destroy $done
    let capacitance[index] = $point
    let index = index + 1
  end
  let half = (vecmax(capacitance)+vecmin(capacitance))/2
  let index = 1
  while index lt steps
    if capacitance[index] lt half
      break
    end
    let index = index + 1
  end
  let upper = capacitance[index-1]
  let lower = capacitance[index]
  let edge = (index-1+(upper-half)/(upper-lower))*0.01
  let edge_gate = $vg - edge
  echo "edge vg=$vg channel=$&edge gate_minus_channel=$&edge_gate"
end

* read the replica's gate-source voltage at the fixture's current and several source levels
foreach vs 0.12 0.3 0.45 0.6
  alter vsource dc = $vs
  op
  let replica_vgs = v(ib_tune)-v(source)
  let replica_ua = i(vtref_sense)*1e6
  echo "replica vs=$vs vgs=$&replica_vgs current_ua=$&replica_ua"
  set done = $curplot
  setplot const
  destroy $done
end
.endc
.end
