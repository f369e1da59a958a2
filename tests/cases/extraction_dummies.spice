* small extraction with fingers, dummies and parasitics
.subckt pair vdd vss a b out
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=0.15
X1 tail a out vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.29 ps=2.58 w=1 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16k pd=2k as=0 ps=0 w=1 l=0.15
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 out b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 vdd vdd vdd b sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
C0 out vss 1.5f
C1 a tail 0.2f
.ends pair
