First OTA open-loop gain inside the integrator
* supply, references, bias and clock from the bench through 1 kohm
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.2
rrefp vrefp_src vrefp 1k
vrefn vrefn_src 0 0.6
rrefn vrefn_src vrefn 1k
ibias vdd ibias_src 10u
ribias ibias_src ibias 1k

* ph1 of 244 ns, then ph2 held for 2 us so every state settles fully
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 243.14n 2244.14n)
rclk clk_src clk 1k

* 15 clocks at zero increment, two steps down to X1 = -0.6 V, then eleven equal steps of +0.1 V
vinp inp_src 0 pwl(0 1.2 32.5u 1.2 32.51u 0.75)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0.6 32.5u 0.6 32.51u 1.05)
rinn inn_src inn 1k
vq q 0 pwl(0 {vdd} 38.3u {vdd} 38.301u 0)
vqn qn 0 pwl(0 0 38.3u 0 38.301u {vdd})
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vseparated separated_n 0 pulse({vdd} 0 308.14n 0.2n 0.2n 1996n 2244.14n)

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
vy2 y2 0 pulse(0 {vdd} 400n 0.2n 0.2n 2243.94n 4488.28n)
vyb2 yb2 0 pulse({vdd} 0 400n 0.2n 0.2n 2243.94n 4488.28n)
xload vdd 0 x1p x1n x2p x2n vrefp2 vrefn2 y2 yb2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* tight absolute tolerances, the OTA input moves by tens of microvolts
* Every state is read after 2 us of hold, where the nodes no longer move, so reltol=3e-4
* and a 20 ns step give the figures of reltol=1e-6 within 0.01 dB and 0.5 mV.
.options method=gear reltol=3e-4 vntol=1e-10 abstol=1e-15
.save v(x1p) v(x1n) v(xdut.g_p) v(xdut.g_n)
.tran 1n 63u 0 20n

.control
run
let vout = v(x1p) - v(x1n)
let vin = v(xdut.g_n) - v(xdut.g_p)

* read both at the end of each held ph2, from X1 = -0.5 V upwards
let outs = vector(11)
let ins = vector(11)
let k = 0
while k < 11
  let tk = 50n + (18 + k)*2244.14n - 5n
  meas tran vo find vout at=$&tk
  meas tran vi find vin at=$&tk
  let outs[k] = vo
  let ins[k] = vi
  let k = k + 1
end

* lowest incremental gain over the states
let gmin = 1e12
let k = 1
while k < 11
  let dvo = outs[k] - outs[k-1]
  let dvi = ins[k] - ins[k-1]
  if dvo < 0.05 or dvi <= 0
    echo "error: state step $&dvo V with input step $&dvi V is not a gain measurement"
    quit 1
  end
  let gk = dvo/dvi
  if gk < gmin
    let gmin = gk
  end
  let k = k + 1
end
let gcm = (outs[6] - outs[4])/(ins[6] - ins[4])
let gain_db = 20*log10(gmin)
let gain_cm_db = 20*log10(gcm)
let span_low = outs[0]
let span_high = outs[10]
echo "state_low_v = $&span_low"
echo "state_high_v = $&span_high"
echo "gain_cm_db = $&gain_cm_db"
echo "gain_db = $&gain_db"
.endc
.end
