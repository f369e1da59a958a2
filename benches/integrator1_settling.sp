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
vq q 0 pwl(0 {vdd} 7.95u {vdd} 7.9502u 0)
vqn qn 0 pwl(0 0 7.95u 0 7.9502u {vdd})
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
* the decision held its state ran to the rail, which moved X1 at the end of ph1.
vrefp2 vrefp2_src 0 1.2
rrefp2 vrefp2_src vrefp2 1k
vrefn2 vrefn2_src 0 0.6
rrefn2 vrefn2_src vrefn2 1k
vy2 y2 0 pulse(0 {vdd} 400n 0.2n 0.2n 488.08125n 976.5625n)
vyb2 yb2 0 pulse({vdd} 0 400n 0.2n 0.2n 488.08125n 976.5625n)
xload vdd 0 x1p x1n x2p x2n vrefp2 vrefn2 y2 yb2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* The default reltol with a 2 ns step reads within 0.7 ns and 0.6 mV of reltol=1e-4
* with a 0.5 ns step at the four corners, in under half the time.
.options method=gear reltol=1e-3
.save v(x1p) v(x1n) v(ph2) v(ph2e) v(vdd) v(clk) v(ready)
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

* ready no earlier than the bench's 13.6 ns after the clock falls, between the half-supply crossings
meas tran tclock when v(clk)=$&half fall=1 td=8.5u
meas tran tready when v(ready)=$&half rise=1 td=8.5u
let ready_delay_ns = (tready - tclock)*1e9
echo "ready_delay_ns = $&ready_delay_ns"
if ready_delay_ns < 13.6
  echo "error: ready rises $&ready_delay_ns ns after the clock falls, earlier than the bench's decision"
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

* overshoot past the final value, in percent of the step
let sense = step/abs(step)
let past = sense*(vd - vfinal)
meas tran peak_past max past from=$&t2r to=$&tend
let overshoot_pct = 0
if peak_past > 0
  let overshoot_pct = peak_past/abs(step)*100
end
echo "overshoot_pct = $&overshoot_pct"

* ringing: excursions beyond the 0.1% band, alternating sides, from the first one past the final value
let first = floor(mean(time lt t2r)*length(time) + 0.5)
let last = floor(mean(time lt tend)*length(time) + 0.5)
let ring_count = 0
let side = 0
let k = first
while k < last
  if past[k] > tol and side < 1
    let ring_count = ring_count + 1
    let side = 1
  end
  if past[k] < -tol and side > 0
    let ring_count = ring_count + 1
    let side = -1
  end
  let k = k + 1
end
echo "ring_count = $&ring_count"

* keep the waveform for the datasheet's plot
wrdata settling.dat vd v(ph2)
.endc
.end
