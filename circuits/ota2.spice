* Folded-cascode OTA, 40 uA tail

.subckt ota2 vdd vss inp inn outp outn cmfb vbn vbp vbnc vbpc

* Input pair and tail
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 bias units, Vdsat 0.095 V at ss 0 C
XM1 foldn inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ gm/Id 17, 340 uS at ss 110 C, wide for a low VGS above the tail
XM2 foldp inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to XM1

* Output branch p
XMPp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 $ 4 units of XMP_ref, 40 uA at Vdsat 0.10 V
XMPCp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ short for gm, stack Vdsat sum 0.20 V at ss 0 C
XMNCp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ short for gm, stack Vdsat sum 0.21 V at ss 0 C
XMNp sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2 bias units, long for output resistance

* Output branch n
XMPn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 $ matched to XMPp
XMPCn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ matched to XMPCp
XMNCn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XMNCp
XMNn sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to XMNp

.ends ota2
