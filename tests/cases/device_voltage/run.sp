* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt pair vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ inverter
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; inverter
.ends pair
vdd vdd 0 1.8
xtop vdd 0 a b top
.tran 1n 10n
.end
