First integrator settling of its largest step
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

* 16 clocks at zero increment, X1 preloaded to 0.1 V with x = -0.5, then the step with x = +1 against the opposite reference
vinp inp_src 0 pwl(0 1.2 7.7u 1.2 7.705u 0.75 8.2u 0.75 8.205u 1.2)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0.6 7.7u 0.6 7.705u 1.05 8.2u 1.05 8.205u 0.6)
rinn inn_src inn 1k

* decision y = -1 from clock 16, ready 14 ns after the clock falls, at least 10 ns after ph2 rises
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vy y 0 pwl(0 {vdd} 7.95u {vdd} 7.9502u 0)
vyb yb 0 pwl(0 0 7.95u 0 7.9502u {vdd})
vready ready 0 pulse(0 {vdd} 308.14n 0.2n 0.2n 240n 488.28125n)

xbias vdd 0 ibias vbn vbp vbnc vbpc bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator
xdut vdd 0 inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1

* second integrator as the load, its decision held
xload vdd 0 x1p x1n x2p x2n vrefp vrefn y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* The default reltol with a 2 ns step reads within 0.7 ns and 0.6 mV of reltol=1e-4
* with a 0.5 ns step at the four corners, in under half the time.
.options method=gear reltol=1e-3
.save v(x1p) v(x1n) v(ph2) v(ph2e) v(vdd)
.tran 0.1n 8.9u 0 2n

.control
run
let half = v(vdd)[0]/2
meas tran t2r when v(ph2)=$&half rise=1 td=8.5u
meas tran t2f when v(ph2e)=$&half fall=LAST
if t2r < 8.5u or t2f < t2r
  echo "error: ph2 edges not found"
  quit 1
end
let vd = v(x1p) - v(x1n)
let tend = t2f - 3n
meas tran vstart find vd at=$&t2r
meas tran vfinal find vd at=$&tend
let step = vfinal - vstart
let tol = abs(step)*1e-3
let err = abs(vd - vfinal)
meas tran tlast when err=$&tol cross=LAST from=$&t2r to=$&tend
let settle_ns = (tlast - t2r)*1e9
echo "x1_step_v = $&step"
echo "settle_ns = $&settle_ns"

* keep the waveform for the datasheet's plot
wrdata settling.dat vd v(ph2)
.endc
.end
