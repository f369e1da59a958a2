First OTA gain inside the integrator for the model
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

* ph1 of 244 ns, then ph2 held for 1 us so every state settles
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 243.14n 1244.14n)
rclk clk_src clk 1k

* 12 clocks at zero increment, two steps of -0.2 V to X1 = -0.4 V, then four of +0.2 V
* The input changes in ph2 of clock 11, the decision in ph1 of clock 14.
vinp inp_src 0 pwl(0 1.2 14.2855u 1.2 14.2955u 0.9)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0.6 14.2855u 0.6 14.2955u 0.9)
rinn inn_src inn 1k
vy y 0 pwl(0 {vdd} 17.568u {vdd} 17.5682u 0)
vyb yb 0 pwl(0 0 17.568u 0 17.5682u {vdd})
* ready falls 10 ns after the clock rises, after ph2, as the comparator's precharge does
vready ready 0 pulse(0 {vdd} 308.14n 0.2n 0.2n 996n 1244.14n)

xbias vdd 0 ibias vbn vbp vbnc vbpc bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator
xdut vdd 0 inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1

* tight tolerances, the OTA input moves by tens of microvolts
.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15
.save v(x1p) v(x1n) v(xdut.g_p) v(xdut.g_n)
.tran 1n 22.45u 0 5n

.control
run
let vout = v(x1p) - v(x1n)
let vin = v(xdut.g_n) - v(xdut.g_p)

* read both at the end of each held ph2, from X1 = -0.4 V upwards
let k = 0
while k < 5
  let tk = 50n + (14 + k)*1244.14n - 5n
  let vo = 1e30
  let vi = 1e30
  meas tran vo find vout at=$&tk
  meas tran vi find vin at=$&tk
  echo "state_$&k = $&vo $&vi"
  let k = k + 1
end
.endc
.end
