* Two-phase non-overlapping clock generator
.subckt clock_generator vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* input buffer
XMN_in0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_in0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN_in1 clkt clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_in1 clkt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 NOR, set by clk high and phase 2 fed back
XMN_n1a n1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_n1b n1 fb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_n1a n1s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_n1b n1 fb2 n1s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 NOR, set by clk low and phase 1 fed back
XMN_n2a n2 clkt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_n2b n2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_n2a n2s clkt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_n2b n2 fb1 n2s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 early tap
XMN_a1 m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_a1 m1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_e1 ph1e m1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_e1 ph1e m1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN_e1b ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_e1b ph1eb ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 lead delay, long channels so the early phase leads by 0.5 ns at fast_cold
XMN_d1a m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d1a m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_d1b m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d1b m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_d1c m4 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d1c m4 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 drivers, sized for the switch gates and bootstrap inputs
XMN_o1 ph1b_int m4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_o1 ph1b_int m4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_o1a ph1 ph1b_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_o1a ph1 ph1b_int vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_o1b ph1b m4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_o1b ph1b m4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* phase 1 feedback delay, sets the non-overlap gap
XMN_f1a f1a ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f1a f1a ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f1b f1b f1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f1b f1b f1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f1c f1c f1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f1c f1c f1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f1d fb1 f1c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f1d fb1 f1c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 early tap
XMN_a2 k1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_a2 k1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_e2 ph2e k1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_e2 ph2e k1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN_e2b ph2eb ph2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_e2b ph2eb ph2e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 lead delay
XMN_d2a k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d2a k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_d2b k3 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d2b k3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_d2c k4 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_d2c k4 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 drivers
XMN_o2 ph2b_int k4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_o2 ph2b_int k4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_o2a ph2 ph2b_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_o2a ph2 ph2b_int vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_o2b ph2b k4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_o2b ph2b k4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* phase 2 feedback delay
XMN_f2a f2a ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f2a f2a ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f2b f2b f2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f2b f2b f2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f2c f2c f2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f2c f2c f2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_f2d fb2 f2c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_f2d fb2 f2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads scaled from integrator1's extraction
* Each net carries 1.6 fF for every device terminal on it, as in the comparator. The
* runs of the phases to the other blocks are in the modulator.
cw_clk clk vss 3f
cw_clkb clkb vss 10f
cw_clkt clkt vss 6f
cw_n1 n1 vss 8f
cw_n1s n1s vss 3f
cw_n2 n2 vss 8f
cw_n2s n2s vss 3f
cw_m1 m1 vss 10f
cw_m2 m2 vss 6f
cw_m3 m3 vss 6f
cw_m4 m4 vss 10f
cw_ph1b_int ph1b_int vss 6f
cw_f1a f1a vss 6f
cw_f1b f1b vss 6f
cw_f1c f1c vss 6f
cw_fb1 fb1 vss 6f
cw_k1 k1 vss 10f
cw_k2 k2 vss 6f
cw_k3 k3 vss 6f
cw_k4 k4 vss 10f
cw_ph2b_int ph2b_int vss 6f
cw_f2a f2a vss 6f
cw_f2b f2b vss 6f
cw_f2c f2c vss 6f
cw_fb2 fb2 vss 6f
cw_ph1 ph1 vss 6f
cw_ph1b ph1b vss 3f
cw_ph1e ph1e vss 6f
cw_ph1eb ph1eb vss 3f
cw_ph2 ph2 vss 6f
cw_ph2b ph2b vss 3f
cw_ph2e ph2e vss 6f
cw_ph2eb ph2eb vss 3f
.ends clock_generator
