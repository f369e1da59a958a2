First integrator drift and settling for the model
.include @HEADER@
.include @NETLIST@

* supply, references, bias and clock from the bench through 1 kohm
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.2
rrefp vrefp_src vrefp 1k
vrefn vrefn_src 0 0.6
rrefn vrefn_src vrefn 1k
ibias vdd ibias_src 10u
ribias ibias_src ibias 1k
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 243.14n 488.28125n)
rclk clk_src clk 1k

* 24 clocks at zero increment, X1 preloaded to 0.1 V with x = -0.5, then the step with x = +1 against the opposite reference
vinp inp_src 0 pwl(0 1.2 11.6065u 1.2 11.6115u 0.75 12.1063u 0.75 12.1113u 1.2)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0.6 11.6065u 0.6 11.6115u 1.05 12.1063u 1.05 12.1113u 0.6)
rinn inn_src inn 1k

* decision y = -1 from clock 24, in ph1 after ready has fallen
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vy y 0 pwl(0 {vdd} 11.8563u {vdd} 11.8565u 0)
vyb yb 0 pwl(0 0 11.8563u 0 11.8565u {vdd})
vready ready 0 pulse(0 {vdd} 308.14n 0.2n 0.2n 240n 488.28125n)

xbias vdd 0 ibias vbn vbp vbnc vbpc bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator
xdut vdd 0 inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1

* second integrator as the load, its decision held
xload vdd 0 x1p x1n x2p x2n vrefp vrefn y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* tight tolerances and a short step: the drift is microvolts a clock, and the
* settling tail is fitted down to 1% of the step
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14 klu
.save v(x1p) v(x1n) v(ph2) v(ph2e) v(vdd)
.tran 0.1n 12.81u 0 0.5n

.control
run
let vd = v(x1p) - v(x1n)
let half = v(vdd)[0]/2

* drift from clock 12 to clock 24 at zero increment
let x1_start = 1e30
let x1_stop = 1e30
meas tran x1_start find vd at=5.9044u
meas tran x1_stop find vd at=11.7638u
let drift_uv = (x1_stop - x1_start)/12*1e6
echo "x1_start_v = $&x1_start"
echo "x1_stop_v = $&x1_stop"
echo "drift_clocks = 12"
echo "x1_drift_uv = $&drift_uv"

* edges of the stepped clock: ph2 rises, then ph2e falls as the second integrator samples
let step_start = 1e30
let step_end = 1e30
meas tran step_start when v(ph2)=$&half rise=1 td=12.4u
meas tran step_end when v(ph2e)=$&half fall=LAST
echo "step_start_s = $&step_start"
echo "step_end_s = $&step_end"
let tend = step_end - 3n
let vstart = 1e30
let vfinal = 1e30
meas tran vstart find vd at=$&step_start
meas tran vfinal find vd at=$&tend
echo "step_from_v = $&vstart"
echo "step_final_v = $&vfinal"
wrdata settling.dat vd
.endc
.end
