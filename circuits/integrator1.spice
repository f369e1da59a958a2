* First integrator, offset-storing
.subckt integrator1 vdd vss inp inn outp outn vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc

* sample the input on the bottom plates
xin_p vdd vss inp cs_p ph1 bootstrap_switch
xin_n vdd vss inn cs_n ph1 bootstrap_switch

* connect the references once the decision is ready
xdac vdd vss vrefp vrefn y yb ph2 ready cs_p cs_n selp seln reference_dac

* sampling capacitors, 4 units of 0.5 pF each side
XCs1p_1 s_p cs_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 2 pF sets kT/C at 12 bits with margin
XCs1p_2 s_p cs_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1p_3 s_p cs_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1p_4 s_p cs_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1n_1 s_n cs_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ matched to Cs1p
XCs1n_2 s_n cs_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1n_3 s_n cs_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1n_4 s_n cs_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* reset summing nodes to vrefn, opened early for bottom-plate sampling
XMN_rst_p s_p ph1e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection, 1 kohm at 0.6 V
XMN_rst_n s_n ph1e vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the p side

* offset storage capacitors between summing node and OTA input
XCoffp_1 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ equal to Cs1 so the stored offset cancels
XCoffp_2 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCoffp_3 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCoffp_4 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCoffn_1 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ matched to Coffp
XCoffn_2 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCoffn_3 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCoffn_4 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* integrating capacitors, opened on the summing-node side in ph1
XCi1p_1 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 6 pF for a1 = b1 = 1/3
XCi1p_2 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_3 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_4 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_5 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_6 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_7 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_8 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_9 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_10 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_11 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1p_12 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_1 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ matched to Ci1p
XCi1n_2 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_3 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_4 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_5 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_6 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_7 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_8 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_9 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_10 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_11 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCi1n_12 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XMN_ci_p ci_p ph2 s_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 V node, 0.5 kohm in series with 6 pF
XMN_ci_n ci_n ph2 s_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the p side

* unity-gain switches store the OTA offset in ph1
* They open on the early phase with the summing node. Their boost is referred to
* vrefn, since both terminals sit at the common mode, so no input current flows
* into the OTA output or Coff when they switch.
xug_p vdd vss outp g_p ph1e vrefn boosted_switch
xug_n vdd vss outn g_n ph1e vrefn boosted_switch

* OTA, inverting input on the p-side summing node
xota vdd vss g_n g_p outp outn cmfb vbn vbp vbnc vbpc ota1

* common-mode feedback, shared while the OTA is in unity gain
* The refresh pfets on vrefp take their gate from a driver on vrefp, so they stay
* off while vdd is absent and the references are present.
XMN_rb ph2b_ref ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two small gates
XMP_rb ph2b_ref ph2 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on vrefp, its well on vrefp
xcmfb vdd vss outp outn cmfb vbn vrefp vrefn ph2 ph2b_ref ph1 ph1b sc_cmfb

.ends integrator1
