* Boost driver shared by the bootstrapped and boosted switches

.subckt boost_driver vdd vss on gate bottom enable late

* buffer the enable
* Only the first inverter sees the outside edge, so the Miller kick of a fast edge stays off the boosted nodes.
XMinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one gate load
XMinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMbufn enable onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the release logic
XMbufp enable onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge

* delay the enable for the bottom-plate release
XMdelayan lateb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, sets the release delay
XMdelayap lateb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMdelaybn late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, sets the release delay
XMdelaybp late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge

* release the bottom plate only after the gate has risen
* The floating bottom plate would otherwise follow the top plate below ground while the gate takes its charge.
XMreleasena release late hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMreleasenb hold enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMreleasepa release enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; turns the bottom plate to ground within 0.2 ns
XMreleasepb release late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matches the other pull-up

* boost capacitor
XCboot top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 72 fF, overdrive near 0.88 vdd against the gate load

* charge the capacitor to vdd while off
* The n-well follows the top plate because it rises above vdd while on.
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges the capacitor within one off phase, and its 0.3 um length keeps leakage from draining the boost at ff, 110 C
XMbottom bottom release vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds the bottom plate near ground while the gate takes its charge

* drive the gate through a cascode
* Its source is held at vdd while on and drops only after the bottom plate has been grounded, so its drain-source
* voltage stays below vdd at the top of the input range.
XMcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; discharges the gate within 1 ns
XMmidna mid release midstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the slow fall keeps the cascode inside vdd
XMmidnb midstack onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the slow fall keeps the cascode inside vdd
XMmidpa mid release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; raises the cascode source before the gate boosts
XMmidpb mid onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; raises the cascode source before the gate boosts

* connect the top plate to the gate while on
XMtop gate control top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes the boost to the gate in about 0.3 ns
XMcontrolup control enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the top-plate pfet off at each turn-off
XMcontrolon control enable bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, only starts the top-plate pfet
XMcontrolhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, follows the bottom plate

.ends boost_driver
