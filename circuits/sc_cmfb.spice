* Switched-capacitor common-mode feedback
.subckt sc_cmfb vdd vss outp outn cmfb vbn vrefp vrefn pha phab phb phbb

* Sensing capacitors
XCcp outp cmfb sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF, large against the wiring and the sink gates on cmfb
XCcn outn cmfb sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ matched to XCcp

* Refresh capacitors
XCrpp tpp bpp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, about eight times the wiring on each plate
XCrpn tpn bpn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ matched to XCrpp so the share averages to 0.9 V
XCrnp tnp bnp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ matched to XCrpp
XCrnn tnn bnn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ matched to XCrpp

* Top plates to the references on pha
* The VREFP switches sit in an n-well on VREFP, so their p+ on VREFP cannot
* forward-bias a well at vdd before the supply is up.
XMSap tpp phab vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small pfet, 9 kOhm at ss 0 C
XMSan tpn pha vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small nfet at 0.6 V, 14 kOhm at ss 0 C
XMSbp tnp phab vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMSap
XMSbn tnn pha vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMSan

* Bottom plates to vbn on pha
XMBap bpp pha vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.14 MOhm at ss 0 C, tau 28 ns on 0.2 pF
XMBan bpn pha vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMBap
XMBbp bnp pha vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMBap
XMBbn bnn pha vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMBap

* Top plates to the outputs on phb
XMTpn1 tpp phb outp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.8 kOhm at most at 50 uA from 0.65 to 1.15 V, ss 0 C
XMTpp1 tpp phbb outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet width, the conducting half at ss 0 C
XMTpn2 tpn phb outp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMTpn1
XMTpp2 tpn phbb outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMTpp1
XMTnn1 tnp phb outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMTpn1
XMTnp1 tnp phbb outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMTpp1
XMTnn2 tnn phb outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMTpn1
XMTnp2 tnn phbb outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMTpp1

* Bottom plates to cmfb on phb
XMCap bpp phb cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for little injection into cmfb, 0.11 MOhm at ss 0 C
XMCan bpn phb cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMCap
XMCbp bnp phb cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMCap
XMCbn bnn phb cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMCap
.ends sc_cmfb
