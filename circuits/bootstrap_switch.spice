* Bootstrapped sampling switch

.subckt bootstrap_switch vdd vss a b on

* boost the gate
xdriver vdd vss on gate bottom enable late boost_driver

* main switch
XMs a gate b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 300 ohm at slow_cold for Cs1 and Coff

* connect the bottom plate to the input while on
XMinput bottom gate a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the main switch, charges the bottom plate from the input

.ends bootstrap_switch
