Modulator start-up with the references applied first
.include ../circuits/modulator.spice

* references, bias and clock present while the supply is still off
vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
vrefp vrefp_src 0 1.2
rrefp vrefp_src vrefp 1k
vrefn vrefn_src 0 0.6
rrefn vrefn_src vrefn 1k
ibias vdd ibias_src 10u
ribias ibias_src ibias 1k
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 243.14n 488.28125n)
rclk clk_src clk 1k

* mid-scale input
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k

xmod vdd 0 inp inn vrefp vrefn ibias clk bit_out modulator

* trapezoidal steps and the KLU solver, for the time of the whole sign-off
.options method=trap klu
.save all
* the step of modulator_dc
.tran 5n 26u 0 5n

.control
run

* every node for the device voltages, removed by the post script
set filetype=binary
write run.raw

* current drawn from the references while vdd is below 0.4 V
meas tran t_low when v(vdd)=0.4 rise=1
meas tran irefp_avg avg i(vrefp) from=0 to=$&t_low
meas tran irefp_max max i(vrefp) from=0 to=$&t_low
meas tran irefp_min min i(vrefp) from=0 to=$&t_low
let irefp_peak = max(abs(irefp_max), abs(irefp_min))*1e6
let irefp_mean = abs(irefp_avg)*1e6
echo "vrefp_off_peak_ua = $&irefp_peak"
echo "vrefp_off_avg_ua = $&irefp_mean"

* current back into each reference over the whole start-up
let into_p = (i(vrefp) + abs(i(vrefp)))/2
let into_n = (i(vrefn) + abs(i(vrefn)))/2
meas tran into_p_max max into_p from=0 to=26u
meas tran into_p_avg avg into_p from=0 to=26u
meas tran into_n_max max into_n from=0 to=26u
meas tran into_n_avg avg into_n from=0 to=26u
meas tran net_n_avg avg i(vrefn) from=0 to=26u
let vrefp_into_peak_ua = into_p_max*1e6
let vrefp_into_mean_ua = into_p_avg*1e6
let vrefn_into_peak_ua = into_n_max*1e6
let vrefn_into_mean_ua = into_n_avg*1e6
let vrefn_net_mean_ua = net_n_avg*1e6
echo "vrefp_into_peak_ua = $&vrefp_into_peak_ua"
echo "vrefp_into_mean_ua = $&vrefp_into_mean_ua"
echo "vrefn_into_peak_ua = $&vrefn_into_peak_ua"
echo "vrefn_into_mean_ua = $&vrefn_into_mean_ua"
echo "vrefn_net_mean_ua = $&vrefn_net_mean_ua"

* common modes at the end of each phase, clocks counted from 2 us
* Each integrator integrates in one phase and sits in unity gain in the other.
let cm1 = (v(xmod.x1p) + v(xmod.x1n))/2
let cm2 = (v(xmod.x2p) + v(xmod.x2n))/2
let clocks = 48
let cm1_ph2 = vector(clocks)
let cm1_ph1 = vector(clocks)
let cm2_ph1 = vector(clocks)
let cm2_ph2 = vector(clocks)
let last_bad = -1
let k = 0
while k < clocks
  let t1 = 50n + (5 + k)*488.28125n - 2n
  let t2 = t1 - 244.14n
  meas tran c1 find cm1 at=$&t1
  meas tran c2 find cm2 at=$&t2
  meas tran c1s find cm1 at=$&t2
  meas tran c2s find cm2 at=$&t1
  let cm1_ph2[k] = c1
  let cm1_ph1[k] = c1s
  let cm2_ph1[k] = c2
  let cm2_ph2[k] = c2s
  if abs(c1 - 0.9) > 0.02 or abs(c2 - 0.9) > 0.02
    let last_bad = k
  end
  let k = k + 1
end
let startup_clocks = last_bad + 1
echo "cm1_final_v = $&c1"
echo "cm2_final_v = $&c2"
echo "startup_clocks = $&startup_clocks"

* clocks until each common mode stays within 5 mV of its last value, in both phases
let cm_settle_clocks = 0
foreach series cm1_ph2 cm1_ph1 cm2_ph1 cm2_ph2
  let values = $series
  let last_bad = -1
  let k = 0
  while k < clocks
    if abs(values[k] - values[clocks - 1]) > 5m
      let last_bad = k
    end
    let k = k + 1
  end
  let settle = last_bad + 1
  echo "$series settles in $&settle clocks"
  let cm_settle_clocks = max(cm_settle_clocks, settle)
end
echo "cm_settle_clocks = $&cm_settle_clocks"
.endc
.end
