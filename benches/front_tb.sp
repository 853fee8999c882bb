div_front highest input frequency at the tank's least swing

* Drive with the tank's least swing from its source resistance. tank_vpp is the oscillator's
* smallest differential swing, band 0 at vtune 0.3 V at ss_hot (oscillator bench, schematic,
* settled from 2.5 ns; its own figure over 1 to 3 ns is 0.754 V). tank_ohm is half the tank's
* parallel resistance there, 228 ohm differential at 9.02 GHz from an AC run of the tank with its
* loads and the core tail off.
.param tank_vpp=0.744
.param tank_ohm=114
.csparam vcc_level={vcc}
.csparam amplitude={tank_vpp/4}

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* Make vb_cml with the contract unit at the drop that the bias block regulates to, 0.12 vcc
* across a 600 ohm rppd load. The bias block itself finds no operating point in this deck, and a
* fixed 0.5 mA would run the tails 15% fast at ss_hot, where the load resistors are high.
xrunit unit_top 0 0 rppd w=1u l=2.06u
vunit unit_top 0 {0.12*vcc}
fref vb_cml vcc vunit 1
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=2.84u

* Place the tank as a source behind a resistor, tuned by the control section. A resonant model
* would fall off away from its own frequency, so the search keeps the resistance at resonance.
vtankp tankp 0 sin({vcc} {tank_vpp/4} 8g 0 0 0)
vtankn tankn 0 sin({vcc} {tank_vpp/4} 8g 0 0 180)
rtankp tankp inp {tank_ohm}
rtankn tankn inn {tank_ohm}

* Hold en and run high from the operating point, so the tails start at their running currents.
* A release from reset left the tail bias settling for over 3 ns, with less swing meanwhile.
* That operating point is balanced to 1e-10 V, so a 30 ps pull on outn, as the reset would
* make, starts the divider from a known state.
ven en 0 {vdd}
vrun run 0 {vdd}
ikick outn 0 pulse(0 0.5m 0 10p 10p 30p 1)

* load div_front with the next stage
xfront inp inn outp outn run en vb_cml vcc vdd 0 div_front
xnext outp outn nextp nextn run en vb_cml vcc vdd 0 cml_div2

.options method=trap

.control
set num_threads=1

* Judge each point over 16 input cycles, opened half an input cycle after the first output
* crossing that follows 0.5 ns of settling. Every input cycle must move the output once, through
* 100 mV past zero, where the next stage's clock pair carries over 90% of its tail at 105 C.
set cycles = 16
set settle = 0.5n
set threshold = 0.1

* set the search: two frequencies that must divide, then eight halvings up to 64 GHz
set steps = 8
set low = 8e9
set operating = 10.3125e9
set high = 64e9

let points = 2 + $steps
set points = "$&points"
set point = 0
set passed = 0
set failed = 0
set bounded = 0
set runs = 0
repeat $points

* pick the point: the two fixed frequencies first, then bisect
  if $point = 0
    set frequency = $low
  end
  if $point = 1
    set frequency = $operating
  end
  if $point > 1
    let mid = ($passed + $high)/2
    set frequency = "$&mid"
  end
  let frequency = $frequency
  let period = 1/frequency
  let step = period/50
  let stop = $settle + ($cycles + 4)*period
  set step = "$&step"
  set stop = "$&stop"
  alter @vtankp[sin] = [ $&vcc_level $&amplitude $frequency 0 0 0 ]
  alter @vtankn[sin] = [ $&vcc_level $&amplitude $frequency 0 0 180 ]
  echo "running $frequency Hz"
  tran $step $stop 0 $step
  let runs = $runs + 1
  set runs = "$&runs"

* find the first output crossing after settling
  let out = v(outp) - v(outn)
  let last = length(time) - 1
  let k = 1
  while time[k] < $settle and k < last
    let k = k + 1
  end
  while out[k]*out[k-1] > 0 and k < last
    let k = k + 1
  end
  let open = time[k] + period/2
  let close = open + $cycles*period
  let ok = 1
  if k ge last or close ge time[last]
    let ok = 0
  end

* count zero crossings and threshold-to-threshold transitions in the window
  let zeros = 0
  let edges = 0
  let state = 0
  let peak = 0
  let least = 10
  while time[k] < open and k < last
    let k = k + 1
  end
  while time[k] < close and k < last
    let level = out[k]
    if level*out[k-1] < 0
      if zeros > 0 and peak < least
        let least = peak
      end
      let zeros = zeros + 1
      let peak = 0
    end
    if abs(level) > peak
      let peak = abs(level)
    end
    if state < 1 and level > $threshold
      if state < 0
        let edges = edges + 1
      end
      let state = 1
    end
    if state > -1 and level < -$threshold
      if state > 0
        let edges = edges + 1
      end
      let state = -1
    end
    let k = k + 1
  end
  if zeros ne $cycles or edges ne $cycles
    let ok = 0
  end

* record the drive at the divider's pins at the operating frequency
  let least_mv = least*1000
  if ok = 1
    echo "$frequency Hz divides: $&zeros crossings and $&edges transitions in $cycles input cycles, least half-cycle peak $&least_mv mV"
    if $point = 1
      let drive = v(inp) - v(inn)
      let drive_mv = (vecmax(drive) - vecmin(drive))*1000
      echo "drive at the div_front pins $&drive_mv mV pp differential"
    end
    if $point > 0
      set passed = $frequency
    end
  else
    echo "$frequency Hz fails: $&zeros crossings and $&edges transitions in $cycles input cycles"
    if $point < 2
      set failed = 1
      break
    end
    set high = $frequency
    set bounded = 1
  end
  destroy all
  let next = $point + 1
  set point = "$&next"
end

* ngspice here reports only elapsed time, so read the process's own cpu time
shell sh $ROOT/benches/cpu_seconds.sh
echo "transient runs: $runs"
if $failed = 1
  echo "error: div_front does not divide at a fixed point"
  quit 1
end
if $bounded = 0
  echo "every point divided, so the figure is only a lower bound"
end
let max_input_ghz = $passed/1e9
print max_input_ghz
.endc
.end
