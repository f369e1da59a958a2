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
vq q 0 {vdd}
vqn qn 0 0
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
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

* the KLU solver for speed: 20 samples run in every whole sign-off
* reltol=1e-4 and the 8-clock window read every compared sample within 0.02 mV
* of reltol=1e-5 over 16 clocks, where reltol=3e-4 or a 4-clock window did not.
.options method=gear reltol=1e-4 vntol=1e-9 abstol=1e-14 klu
.save v(x1p) v(x1n) v(ph1) v(ph2) v(ready) v(vdd)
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

* common mode of X1 after each phase change of the same clocks
* Each phase is read against its own value 3 ns before it ends. The ring is the
* largest excursion to the other side after the peak, in percent of the peak,
* read from 3 ns after the phase's last switching edge (ready falls in ph1 and
* rises in ph2), because each edge kicks the common mode for about 2 ns.
let vcm = (v(x1p) + v(x1n))/2
let half = v(vdd)[0]/2
let cm_deviation_mv = 0
let cm_ring_pct = 0
let cm_settle_ns = 0
let phases_read = 0
let clock = 16
while clock < 24
  let tclock = 50n + clock*488.28125n - 5n
  let phase = 1
  while phase < 3
    if phase = 1
      meas tran tfrom when v(ph1)=$&half rise=1 td=$&tclock
      meas tran tto when v(ph1)=$&half fall=1 td=$&tfrom
      meas tran tedge when v(ready)=$&half fall=1 td=$&tclock
    else
      meas tran tfrom when v(ph2)=$&half rise=1 td=$&tclock
      meas tran tto when v(ph2)=$&half fall=1 td=$&tfrom
      meas tran tedge when v(ready)=$&half rise=1 td=$&tfrom
    end
    let tto = tto - 3n
    let tring = tedge + 3n
    if tring < tfrom + 3n
      let tring = tfrom + 3n
    end
    if tring > tto - 100n
      echo "error: ready at $&tedge s leaves no time to read the common mode of the phase from $&tfrom s"
      quit 1
    end
    meas tran cm_end find vcm at=$&tto
    let first = floor(mean(time lt tfrom)*length(time) + 0.5)
    let ring_first = floor(mean(time lt tring)*length(time) + 0.5)
    let last = floor(mean(time lt tto)*length(time) + 0.5)
    let deviation_peak = 0
    let peak = 0
    let opposite = 0
    let tout = tfrom
    let k = first
    while k < last
      let deviation = vcm[k] - cm_end
      if abs(deviation) > abs(deviation_peak)
        let deviation_peak = deviation
      end
      if k >= ring_first
        if abs(deviation) > abs(peak)
          let peak = deviation
          let opposite = 0
        else
          if deviation*peak < 0 and abs(deviation) > opposite
            let opposite = abs(deviation)
          end
        end
      end
      if abs(deviation) > 1m
        let tout = time[k]
      end
      let k = k + 1
    end
    let ring = 0
    if abs(peak) >= 1m
      let ring = opposite/abs(peak)*100
      let phases_read = phases_read + 1
    end
    let settle = (tout - tfrom)*1e9
    echo "phase from $&tfrom s: common mode deviation $&deviation_peak V, peak after the edges $&peak V, other side $&opposite V, within 1 mV after $&settle ns"
    if abs(deviation_peak)*1e3 > cm_deviation_mv
      let cm_deviation_mv = abs(deviation_peak)*1e3
    end
    if ring > cm_ring_pct
      let cm_ring_pct = ring
    end
    if settle > cm_settle_ns
      let cm_settle_ns = settle
    end
    let phase = phase + 1
  end
  let clock = clock + 1
end
* a phase whose common mode moves less than 1 mV after its edges has no ring to read
if phases_read < 1
  echo "error: the common mode moved less than 1 mV after the edges of every phase"
  quit 1
end
echo "cm_phases_read = $&phases_read"
echo "cm_deviation_mv = $&cm_deviation_mv"
echo "cm_ring_pct = $&cm_ring_pct"
echo "cm_settle_ns = $&cm_settle_ns"
.endc
.end
