tauwake loop operating point at every start
.param t_ref=1 v_tune=0.6 v_start=0.6 b0=0 b1=0 b2=0 b3=0 pump_on=0 r_force=1m
.param fit_bands=16 fit_levels=3 start_bands=16
.csparam fit_bands={fit_bands}
.csparam fit_levels={fit_levels}
.csparam start_bands={start_bands}
.include $ROOT/benches/loop_harness.sp

* force vtune through rforce for the fit starts
* The ten-cycle start raises rforce to 1 Tohm and leaves vtune to the filter and its .ic.
rforce vtune vtune_force {r_force}
vforce vtune_force 0 {v_tune}

* hold the filter at the start voltage, as the ten-cycle deck does
* The fit starts hold it at the forced voltage, where R0 and R3 leave it anyway.
.ic v(xpll.cp)={v_start} v(xpll.c0)={v_start} v(vtune)={v_start}
.include $ROOT/benches/loop_kick.sp
.options method=trap

.control
let cases = 0
let solved = 0
let levels = vector(3)*0.3 + 0.3

* solve each fit start, pump off and vtune forced
let band = 0
while band < fit_bands
  let level_index = 0
  while level_index < fit_levels
    let level = levels[level_index]
    let bit0 = band % 2
    let bit1 = floor(band/2) % 2
    let bit2 = floor(band/4) % 2
    let bit3 = floor(band/8) % 2
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    alterparam v_tune = $&level
    alterparam v_start = $&level
    alterparam pump_on = 0
    alterparam r_force = 1m
    reset
    tran 1p 1p
    let points = 0
    let points = length(time)
    set points = "$&points"
    set vb_cml = "none"
    if $points > 0
      let vb_cml = v(xpll.vb_cml)[0]
      set vb_cml = "$&vb_cml"
    end
    setplot const
    destroy all
    let cases = cases + 1
    if $points > 0
      let solved = solved + 1
      echo "case fit band $&band vtune $&level solved, vb_cml $vb_cml"
    else
      echo "case fit band $&band vtune $&level failed"
    end
    let level_index = level_index + 1
  end
  let band = band + 1
end

* solve each ten-cycle start, pump on and vtune free on its .ic
let band = 0
while band < start_bands
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  let bit2 = floor(band/4) % 2
  let bit3 = floor(band/8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam v_tune = 0.6
  alterparam v_start = 0.6
  alterparam pump_on = 1
  alterparam r_force = 1e12
  reset
  tran 1p 1p
  let points = 0
  let points = length(time)
  set points = "$&points"
  set vb_cml = "none"
  if $points > 0
    let vb_cml = v(xpll.vb_cml)[0]
    set vb_cml = "$&vb_cml"
  end
  setplot const
  destroy all
  let cases = cases + 1
  if $points > 0
    let solved = solved + 1
    echo "case ten_cycle band $&band solved, vb_cml $vb_cml"
  else
    echo "case ten_cycle band $&band failed"
  end
  let band = band + 1
end

echo "results"
let op_cases = cases
let op_solved = solved
print op_cases op_solved
rusage cputime
.endc
.end
