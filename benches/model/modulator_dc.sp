Modulator at a DC input for the model comparison
.include @HEADER@
.include @NETLIST@
.include @MODULATOR@
.param x = @X@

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

* the solver settings of benches/modulator_dc.sp
.options method=trap klu
.save v(clk) v(bit_out)
.tran 5n 110u 0 5n

.control
run
wrdata bitstream.dat v(clk) v(bit_out)
.endc
.end
