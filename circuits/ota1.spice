* Folded-cascode OTA, 80 uA tail

.subckt ota1 vdd vss inp inn outp outn cmfb vbn vbp vbnc vbpc

* Input pair and tail
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 8 bias units, Vdsat 0.095 V at ss 0 C
XM1 foldn inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ gm/Id 17, 680 uS at ss 110 C, wide for a low VGS above the tail
XM2 foldp inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matched to XM1

* Output branch p
XMPp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=256 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9 $ 8 units of XMP_ref, 80 uA at Vdsat 0.10 V
XMPCp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ short for gm, stack Vdsat sum 0.20 V at ss 0 C
XMNCp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ short for gm, stack Vdsat sum 0.21 V at ss 0 C
XMNp sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 bias units, long for output resistance

* Output branch n
XMPn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=256 nf=8 ad=37.12 as=46.4 pd=258.32 ps=322.9 $ matched to XMPp
XMPCn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ matched to XMPCp
XMNCn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to XMNCp
XMNn sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matched to XMNp

.ends ota1
