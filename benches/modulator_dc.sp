Modulator at a DC input
.include ../circuits/modulator.spice

* supply, references and bias, each from the bench through 1 kohm
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.2
rrefp vrefp_src vrefp 1k
vrefn vrefn_src 0 0.6
rrefn vrefn_src vrefn 1k
ibias vdd ibias_src 10u
ribias ibias_src ibias 1k

* clock at 2.048 MHz with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 243.14n 488.28125n)
rclk clk_src clk 1k

* differential input x of full scale around 0.9 V
vinp inp_src 0 {0.9 + 0.3*x}
rinp inp_src inp 1k
vinn inn_src 0 {0.9 - 0.3*x}
rinn inn_src inn 1k

xmod vdd 0 inp inn vrefp vrefn ibias clk bit_out modulator

* trapezoidal steps and the KLU solver, for the time of the whole sign-off
.options method=trap klu
.save all
* Let the step grow to 5 ns between edges. Every figure of this deck and of
* modulator_startup agreed with runs at 0.5 ns at every corner and x value.
.tran 5n 110u 0 5n

.control
run
wrdata bitstream.dat v(clk) v(bit_out)

* every node for the device voltages, removed by the post script
set filetype=binary
write run.raw

* average supply current over the 192 counted clocks
meas tran idd_avg avg i(vdd) from=15.92u to=109.67u
if idd_avg >= 0
  echo "error: supply current not measured"
  quit 1
end
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* time both reference selects of the first integrator are on
let half = v(vdd)[0]/2
let both = (v(xmod.xint1.selp) gt half) * (v(xmod.xint1.seln) gt half)
meas tran overlap integ both from=15.92u to=109.67u
let ref_overlap_ns = overlap*1e9
echo "ref_overlap_ns = $&ref_overlap_ns"

* lowest settled input common mode of the second OTA, at the end of each ph1
let cm_in2 = (v(xmod.xint2.g_p) + v(xmod.xint2.g_n))/2
let ota2_input_cm_min_v = 10
let k = 32
while k < 224
  let tk = 50n + k*488.28125n + 242n
  meas tran cm_end find cm_in2 at=$&tk
  let ota2_input_cm_min_v = min(ota2_input_cm_min_v, cm_end)
  let k = k + 1
end
echo "ota2_input_cm_min_v = $&ota2_input_cm_min_v"
.endc
.end
