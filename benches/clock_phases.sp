Clock generator phases
* supply and clock through the bench's 1 kohm
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 243.14n 488.28n)
rclk clk_src clk 1k

xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator

* estimated switch-gate loads and the wiring of each phase line
* The wiring is integrator1's extracted share to vss, vdd, references and bias lines,
* integrator2's and the comparator's own estimates and the runs between blocks.
cl1 ph1 0 525f
cl1b ph1b 0 325f
cl1e ph1e 0 445f
cl1eb ph1eb 0 50f
cl2 ph2 0 525f
cl2b ph2b 0 225f
cl2e ph2e 0 330f
cl2eb ph2eb 0 50f

.tran 0.05n 1.5u
.control
run
let half = v(vdd)[0]/2
* gap from phase 1 falling to early phase 2 rising
meas tran t1f when v(ph1)=half fall=1 td=700n
meas tran t2er when v(ph2e)=half rise=1 td=700n
meas tran t2f when v(ph2)=half fall=1 td=700n
meas tran t1er when v(ph1e)=half rise=1 td=700n
meas tran t1ef when v(ph1e)=half fall=1 td=700n
meas tran t2ef when v(ph2e)=half fall=1 td=700n
meas tran t1r when v(ph1)=half rise=1 td=700n
meas tran t1br when v(ph1b)=half rise=1 td=700n
meas tran t1bf when v(ph1b)=half fall=1 td=700n
meas tran t2r when v(ph2)=half rise=1 td=700n
if t1f = 0 or t2er = 0 or t2f = 0 or t1er = 0 or t1ef = 0 or t2ef = 0 or t1r = 0
  echo "error: a clock edge was not found"
  quit 1
end
let gap12 = (t2er - t1f)*1e9
let gap21 = (t1er - t2f)*1e9
let lead1 = (t1f - t1ef)*1e9
let lead2 = (t2f - t2ef)*1e9
let ph2_high = (t2f - t2r)*1e9
let ph1_high = (t1f - t1r + 488.28e-9)*1e9
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
echo "ph1_high_ns = $&ph1_high"
echo "ph2_high_ns = $&ph2_high"
meas tran idd avg i(vdd) from=500n to=1476.56n
let idd_ua = -idd*1e6
echo "clock_idd_ua = $&idd_ua"
.endc
.end
