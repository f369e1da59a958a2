* Boosted switch for a node near the common mode

.subckt boosted_switch vdd vss a b on level

* boost the gate
xdriver vdd vss on gate bottom enable late boost_driver

* main switch
XMs a gate b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.1 V overdrive at 0.9 V, about 0.5 kohm at slow_cold

* connect the bottom plate to the fixed level while on
* The boost is referred to vrefn, not to the switched node, so no charge is
* drawn from a or b. The pair closes only once the bottom plate is released and
* opens on the first edge of the enable, before the plate is grounded again, so
* vrefn is never shorted to ground.
XMinput bottom enable feed vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens first at turn-off
XMinputlate feed late level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; closes after the release at turn-on

.ends boosted_switch
