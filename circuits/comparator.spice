* StrongARM comparator with SR latch

.subckt comparator vdd vss inp inn clk y yb ready

* tail and input pair
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the evaluation current, resolves 1 mV within 3 ns
XMinp left inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 5 fF of gate per side, long for lower offset and kickback
XMinn right inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the other input

* cross-coupled latch
XMlatchnl outl outr left vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the input pair for fast regeneration
XMlatchnr outr outl right vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the other side
XMlatchpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to the latch nfets
XMlatchpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the other side

* precharge outputs and internal nodes
XMresetol outl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharges within a few ns
XMresetor outr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the other side
XMresetl left clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharges within a few ns
XMresetr right clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the other side

* detect a separated output
* The low trip point keeps a metastable pair, both near vdd minus a pfet threshold, from reading as a decision.
XMdetlp fall_l outl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak and long for a trip point near 0.5 V
XMdetln fall_l outl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong for a trip point near 0.5 V
XMdetrp fall_r outr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak and long for a trip point near 0.5 V
XMdetrn fall_r outr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong for a trip point near 0.5 V

* restore active-low set and reset
XMsetp set_n fall_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMsetn set_n fall_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one latch load
XMrstp reset_n fall_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMrstn reset_n fall_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one latch load

* NAND SR latch
XMqpa q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; equal to the stack for a fast flip
XMqpb q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; equal to the stack for a fast flip
XMqna q set_n qstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMqnb qstack qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMqnpa qn reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; equal to the stack for a fast flip
XMqnpb qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; equal to the stack for a fast flip
XMqnna qn reset_n qnstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMqnnb qnstack q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack

* break-before-make outputs
* Each NOR waits for the other output to fall, so y and yb are never high together.
XMybpa ybstack q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the two-high stack, drives the reference switches
XMybpb yb y ybstack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the two-high stack, drives the reference switches
XMybna yb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the reference switches
XMybnb yb y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the reference switches
XMypa ystack qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the two-high stack, drives the reference switches
XMypb y yb ystack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the two-high stack, drives the reference switches
XMyna y qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the reference switches
XMynb y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the reference switches

* combine the detectors into ready
XMsepna separated_n fall_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, internal node
XMsepnb separated_n fall_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, internal node
XMseppa sepstack fall_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMseppb separated_n fall_r sepstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack

* delay ready past the output stage
* The reference switches close on ready AND y, so ready must not rise while y still shows the last decision.
XMd1p delay1 separated_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd1n delay1 separated_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMd4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel for delay
XMreadyp ready delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives the reference select gates
XMreadyn ready delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the reference select gates

* wire loads scaled from integrator1's extraction
* Each net carries 1.6 fF for every device terminal on it, the ratio of the DAC's and
* switch drivers' nets in integrator1 (420 fF to vss, vdd, references and bias lines
* over 260 terminals).
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_clk clk vss 8f
cw_tail tail vss 5f
cw_left left vss 5f
cw_right right vss 5f
cw_outl outl vss 11f
cw_outr outr vss 11f
cw_fall_l fall_l vss 10f
cw_fall_r fall_r vss 10f
cw_set_n set_n vss 6f
cw_reset_n reset_n vss 6f
cw_q q vss 11f
cw_qn qn vss 11f
cw_qstack qstack vss 3f
cw_qnstack qnstack vss 3f
cw_ybstack ybstack vss 3f
cw_ystack ystack vss 3f
cw_y y vss 8f
cw_yb yb vss 8f
cw_separated_n separated_n vss 8f
cw_sepstack sepstack vss 3f
cw_delay1 delay1 vss 6f
cw_delay2 delay2 vss 6f
cw_delay3 delay3 vss 6f
cw_delay4 delay4 vss 6f
cw_ready ready vss 3f
.ends
