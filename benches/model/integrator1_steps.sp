First integrator drift, gain and settling for the model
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

* 16 clocks at zero increment (x = +1, y = +1), then the largest step of -0.4 V
* with x = -1 in clock 16, then three steps of +0.3 V with x = +0.5 and y = -1
* The input changes in ph2, while it is not sampled.
vinp inp_src 0 pwl(0 1.2 7.7002u 1.2 7.7052u 0.6 8.1885u 0.6 8.1935u 1.05)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0.6 7.7002u 0.6 7.7052u 1.2 8.1885u 1.2 8.1935u 0.75)
rinn inn_src inn 1k

* decision y = -1 from clock 17, in ph1 after ready has fallen
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vq q 0 pwl(0 {vdd} 8.4383u {vdd} 8.4385u 0)
vqn qn 0 pwl(0 0 8.4383u 0 8.4385u {vdd})
vseparated separated_n 0 pulse({vdd} 0 308.14n 0.2n 0.2n 240n 488.28125n)

xbias vdd 0 ibias vbn vbp vbnc vbpc bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator
xdut vdd 0 inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1

* comparator output stage, devices as in the comparator
* The sources set the latch nets, and y, yb and ready come from a copy of the
* comparator's break-before-make NORs and ready chain, so the integrator sees
* the latch's output impedance and edges. The comparator itself would set
* ready by its own resolution time instead of the bench's timing. The copy
* comes after xdut, so the kit's mismatch draws for the first integrator stay
* those of a deck without it.
XMybpa ybstack q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMybpb yb y ybstack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMybna yb q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMybnb yb y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMypa ystack qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMypb y yb ystack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyna y qn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMynb y yb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1p delay1 separated_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1n delay1 separated_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2n delay2 delay1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3n delay3 delay2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd4n delay4 delay3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreadyp ready delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMreadyn ready delay4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads of the modulator
cw_y y 0 35f
cw_yb yb 0 35f
cw_ready ready 0 65f
cw_x1p x1p 0 190f
cw_x1n x1n 0 190f

* second integrator as the load
* It has its own references and a decision that alternates every clock, in
* ph2 while its reference switches are open, so its state stays in range. With
* the decision held its state ran to the rail, which moved X1 at the end of ph1
* and read as a drift of -0.24 to -0.42 mV a clock at slow_hot.
vrefp2 vrefp2_src 0 1.2
rrefp2 vrefp2_src vrefp2 1k
vrefn2 vrefn2_src 0 0.6
rrefn2 vrefn2_src vrefn2 1k
vy2 y2 0 pulse(0 {vdd} 400n 0.2n 0.2n 488.08125n 976.5625n)
vyb2 yb2 0 pulse({vdd} 0 400n 0.2n 0.2n 488.08125n 976.5625n)
xload vdd 0 x1p x1n x2p x2n vrefp2 vrefn2 y2 yb2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* tight absolute tolerances and a short step: the drift is microvolts a clock,
* the OTA input moves by tens of microvolts between states, and the settling
* tail is fitted down to 1% of the step
* Against reltol=1e-5, reltol=3e-4 reads the gain within 0.002 dB, vos1 within
* 2 uV and the tau of both steps within 0.25% at typical, slow_cold and
* slow_hot, in about half the time. reltol=1e-3 or a 1 ns step saved up to
* 20 s more but moved the model's SNDR at slow_hot by 0.4 and 0.7 dB.
.options method=gear reltol=3e-4 vntol=1e-10 abstol=1e-15 klu
.save v(x1p) v(x1n) v(xdut.g_p) v(xdut.g_n) v(ph2) v(ph2e) v(vdd)
.tran 0.1n 9.82u 0 0.5n

.control
run
let vd = v(x1p) - v(x1n)
let vin = v(xdut.g_n) - v(xdut.g_p)
let half = v(vdd)[0]/2

* drift from clock 10 to clock 16 at zero increment
let x1_start = 1e30
let x1_stop = 1e30
meas tran x1_start find vd at=4.927813u
meas tran x1_stop find vd at=7.8575u
let x1_middle = 1e30
meas tran x1_middle find vd at=6.392656u
let drift_uv = (x1_stop - x1_start)/6*1e6
echo "x1_middle_v = $&x1_middle"
echo "x1_start_v = $&x1_start"
echo "x1_stop_v = $&x1_stop"
echo "drift_clocks = 6"
echo "x1_drift_uv = $&drift_uv"

* state and OTA input at the end of ph2 of clocks 15 to 19
let k = 0
while k < 5
  let tk = 50n + (16 + k)*488.28125n - 5n
  let vo = 1e30
  let vi = 1e30
  meas tran vo find vd at=$&tk
  meas tran vi find vin at=$&tk
  echo "state_$&k = $&vo $&vi"
  let k = k + 1
end

* edges of the largest step (clock 16) and of the step to the largest state
* (clock 19): ph2 rises, then ph2e falls as the second integrator samples
let k = 0
while k < 2
  let td_rise = 8.05u + 3*488.28125n*k
  let td_fall = td_rise + 150n
  let step_start = 1e30
  let step_end = 1e30
  meas tran step_start when v(ph2)=$&half rise=1 td=$&td_rise
  meas tran step_end when v(ph2e)=$&half fall=1 td=$&td_fall
  let tend = step_end - 3n
  let vstart = 1e30
  let vfinal = 1e30
  meas tran vstart find vd at=$&step_start
  meas tran vfinal find vd at=$&tend
  echo "step_$&k = $&step_start $&step_end $&vstart $&vfinal"
  let k = k + 1
end
wrdata settling.dat vd
.endc
.end
