Merged input-pair fingers against the separate fingers
* terminals of the first OTA's input-pair half in ota_open_loop at slow_cold
vsource source 0 0.2
vdrain drain 0 1.435
vgate gate source dc 0.7

* the half-pair as Magic extracts it, twelve fingers
vfingers drain drain_fingers dc 0
xfinger1 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger2 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger3 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger4 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger5 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger6 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger7 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger8 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger9 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger10 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger11 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfinger12 drain_fingers gate source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* the same group merged by scripts/merge_extraction.py
vmerged drain drain_merged dc 0
xmerged drain_merged gate source 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=126.96 ps=126.96 nf=12

* tight tolerances, because the mismatch spread is about 0.1% of the gate-source voltage
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.dc vgate 0.4 1.1 0.5m

.control
run

* find the gate-source voltage of each version at 40 uA
let vgs_fingers = -1
let vgs_merged = -1
meas dc vgs_fingers when i(vfingers)=40u
meas dc vgs_merged when i(vmerged)=40u
if vgs_fingers lt 0 or vgs_merged lt 0
  echo "ERROR: 40 uA not reached in the gate sweep"
  quit 1
end

* print figures
let vgs_fingers_mv = vgs_fingers*1e3
let vgs_merged_mv = vgs_merged*1e3
echo "vgs_fingers_mv = $&vgs_fingers_mv"
echo "vgs_merged_mv = $&vgs_merged_mv"
.endc
.end
