* OTA bias generator
.subckt bias vdd vss ibias vbn vbp vbnc vbpc

* Reference diode
XMN_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at Vdsat 0.13 V, long for matching

* PMOS reference with low-voltage cascode
XMN_p vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN_ref
XMP_ref_cas vbp vbpc pref vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ quarter of the ota1 PMOS cascode
XMP_ref pref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eighth of the ota1 PMOS source, Vdsat 0.10 V

* PMOS cascode gate
XMN_pc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN_ref
XMP_pc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=1.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the PMOS sources sit 86 mV above Vdsat at ss 0 C

* NMOS cascode gate
XMP_nc nnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMP_ref
XMP_nc_cas vbnc vbpc nnc vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP_ref_cas
XMN_nc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode puts vbnc near 1.0 V, sinks 0.11 V above Vdsat

* Replica of the OTA sinks
* The OTA ratios follow vbp and vbn alone, so the bench pin needs no cascode and
* the bias has no zero-current state.
XMP_n nn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMP_ref
XMP_n_cas vbn vbpc nn1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP_ref_cas
XMN_n_cas vbn vbnc nn2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the ota1 NMOS cascode
XMN_n nn2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ eighth of the ota1 tail, quarter of its sinks, wide for Vdsat 0.095 V at ss 0 C

* Decouple the bias lines against switched-capacitor kicks
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, about three times the tail gate load
XCvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF beside about 4 pF of PMOS source gates

* wire loads scaled from integrator1's extraction
* Each net carries 0.25 fF for every um of device width on it, the ratio of the first
* OTA's inner nets (260 fF to vss, vdd, references and bias lines over 1040 um).
cw_ibias ibias vss 4f
cw_pref pref vss 12f
cw_vbp vbp vss 29f
cw_vbpc vbpc vss 15f
cw_nnc nnc vss 12f
cw_vbnc vbnc vss 6f
cw_nn1 nn1 vss 12f
cw_vbn vbn vss 7f
cw_nn2 nn2 vss 3f
.ends bias
