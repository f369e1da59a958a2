Comparator trip point
* supply and clock through the bench's 1 kohm
vdd vdd 0 {vdd}
vddcomp vddcomp 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 20n 1n 1n 243.14n 488.28125n)
rclk clk_src clk 1k

* strobe from the clock generator, as in the modulator
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator

* estimated switch-gate loads of the other blocks
cl1 ph1 0 150f
cl1b ph1b 0 100f
cl1e ph1e 0 150f
cl1eb ph1eb 0 50f
cl2 ph2 0 150f
cl2b ph2b 0 100f
cl2e ph2e 0 150f
cl2eb ph2eb 0 50f

* differential input, a preset level for the first strobe and the trial level for the second
* The step to the trial level falls in the middle of the precharge, clear of both clock edges.
vpreset preset 0 dc -0.3
vtrial trial 0 dc 0
vstep step 0 pwl(0 0 386n 0 386.5n 1)
bsourcep sourcep 0 v=0.9+0.5*(v(preset)*(1-v(step))+v(trial)*v(step))
bsourcen sourcen 0 v=0.9-0.5*(v(preset)*(1-v(step))+v(trial)*v(step))

* second OTA output as source
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k
cloadp inp 0 300f
cloadn inn 0 300f

xcomp vddcomp 0 inp inn ph1b y yb ready comparator

* reference-switch gates as load
cy y 0 20f
cyb yb 0 20f
cready ready 0 20f

* tight tolerances, because at the default ones the solver flips decisions up to 25 mV from the trip point at slow_cold
.options reltol=1e-4 vntol=1e-7
.param tmax=2n
.save v(vddcomp) v(ph1b) v(y) v(yb) v(ready)
.tran 0.1n 540n 0 {tmax}

.control
set failed = 0

* search after a low decision over the whole range, then after a high one near that trip point
foreach preset_v -0.3 0.3
  alter vpreset dc = $preset_v
  if $preset_v lt 0
    set low = -0.3
    set high = 0.3
    set halvings = 14
  else
    let low_v = trip_after_low - 0.005
    let high_v = trip_after_low + 0.005
    set low = "$&low_v"
    set high = "$&high_v"
    set halvings = 8
  end
  let last_index = $halvings + 3
  set last_index = "$&last_index"
  set step_index = 0

  * check the bracket, halve it to under 40 uV, then check 1 mV either side of the trip point
  while $step_index le $last_index
    set expected = -1
    if $step_index = 0
      set trial_v = $low
      set expected = 0
    end
    if $step_index = 1
      set trial_v = $high
      set expected = 1
    end
    if $step_index gt 1 and $step_index lt $last_index - 1
      let mid = ($low + $high)/2
      set trial_v = "$&mid"
    end
    if $step_index = $last_index - 1
      let check = ($low + $high)/2 - 0.001
      set trial_v = "$&check"
      set expected = 0
    end
    if $step_index = $last_index
      let check = ($low + $high)/2 + 0.001
      set trial_v = "$&check"
      set expected = 1
    end
    alter vtrial dc = $trial_v
    run
    let half = v(vddcomp)[0]/2

    * find the second strobe and read both decisions
    let y_preset = -1
    let t_strobe = -1
    let t_ready = -1
    let y_end = -1
    let yb_end = -1
    meas tran y_preset find v(y) at=250n
    meas tran t_strobe when v(ph1b)=half rise=1 from=500n to=520n
    meas tran t_ready when v(ready)=half rise=1 from=505n to=540n
    meas tran y_end find v(y) at=540n
    meas tran yb_end find v(yb) at=540n
    if y_preset lt -0.5 or t_strobe lt 0 or t_ready lt 0 or y_end lt -0.5 or yb_end lt -0.5
      echo "ERROR: strobe or decision not found at preset $preset_v trial $trial_v"
      set failed = 1
      break
    end
    if (y_preset gt half) ne ($preset_v gt 0)
      echo "ERROR: the first strobe missed the preset $preset_v"
      set failed = 1
      break
    end
    if (y_end gt half) eq (yb_end gt half)
      echo "ERROR: y and yb agree at preset $preset_v trial $trial_v"
      set failed = 1
      break
    end
    let decision = y_end gt half
    set decision = "$&decision"
    destroy $curplot

    * keep the half that holds the trip point
    if $expected ge 0
      if $decision ne $expected
        echo "ERROR: decision $decision at preset $preset_v trial $trial_v, expected $expected"
        set failed = 1
        break
      end
    else
      if $decision = 1
        set high = $trial_v
      else
        set low = $trial_v
      end
    end
    let next_index = $step_index + 1
    set step_index = "$&next_index"
  end
  if $failed = 1
    break
  end

  * report the trip point after this preset
  setplot const
  let trip = ($low + $high)/2
  let width_uv = ($high - $low)*1e6
  echo "preset $preset_v: trip point $&trip V, bracket $&width_uv uV"
  if $preset_v lt 0
    let trip_after_low = trip
  else
    let trip_after_high = trip
  end
end

* print figures
if $failed = 0
  let offset_mv = (trip_after_low + trip_after_high)/2*1e3
  let hysteresis_mv = (trip_after_low - trip_after_high)*1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "ERROR: figures withheld because a measure failed"
  quit 1
end
.endc
.end
