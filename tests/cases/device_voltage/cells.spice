* The cells of bench case
.subckt top vdd vss a b
xinv vdd vss a mid pair
XC1 mid boost sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
X0 boost gate b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
cw_mid mid vss 10f
.ends top
