First integrator residual offset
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

* input at the reference levels, so each clock adds only the residual offset
vinp inp_src 0 1.2
rinp inp_src inp 1k
vinn inn_src 0 0.6
rinn inn_src inn 1k
vy y 0 {vdd}
vyb yb 0 0
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vready ready 0 pulse(0 {vdd} 308.14n 0.2n 0.2n 240n 488.28125n)

xbias vdd 0 ibias vbn vbp vbnc vbpc bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator
xdut vdd 0 inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1

* the KLU solver for speed: 20 samples run in every whole sign-off
* reltol=1e-4 and the 8-clock window read every compared sample within 0.02 mV
* of reltol=1e-5 over 16 clocks, where reltol=3e-4 or a 4-clock window did not.
.options method=gear reltol=1e-4 vntol=1e-9 abstol=1e-14 klu
.save v(x1p) v(x1n)
.tran 0.5n 11.8u 0 1n

.control
run
let vout = v(x1p) - v(x1n)

* drift of X1 per clock from clock 16 to clock 24, referred to the input through a1 = 1/3
* Keep the 16 clocks from the rail. The drift holds the integrator's leak of the few
* millivolts of X1 that this start leaves, and a preset start at X1 = 0 read 0.03 mV lower.
let tstart = 50n + 16*488.28125n - 5n
let tstop = 50n + 24*488.28125n - 5n
meas tran x1_start find vout at=$&tstart
meas tran x1_stop find vout at=$&tstop
let drift = (x1_stop - x1_start)/8
let offset_mv = 3*drift*1e3
let drift_uv = drift*1e6
echo "x1_drift_uv = $&drift_uv"
echo "offset_mv = $&offset_mv"
.endc
.end
