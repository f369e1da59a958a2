* Second integrator, offset-storing
.subckt integrator2 vdd vss inp inn outp outn vrefp vrefn y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc

* Cs2 stays on X1 in both phases. In ph2 it samples X1 against the reset summing
* node. In ph1 the first OTA sits in unity gain, so X1 is at its common mode with
* only that OTA's offset across it, and Cs2 hands its sampled charge to Ci2. The
* plates keep X1's common mode, which holds the summing node's common mode at
* VREFN; floating or shorted plates would leave it set by Ci2 alone.
* sampling capacitors, 3 units of 0.2 pF each side
XCs2p_1 s_p inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.62 pF, noise here is shaped by the first integrator
XCs2p_2 s_p inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCs2p_3 s_p inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCs2n_1 s_n inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to Cs2p
XCs2n_2 s_n inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCs2n_3 s_n inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback capacitors driven by the held decision in ph1
xdac vdd vss vrefp vrefn y yb ph1e vdd cd_p cd_n selp seln reference_dac
XCd2p_1 s_p cd_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs2/3 for b2 = a2/3
XCd2n_1 s_n cd_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to Cd2p
XMN_sh_d cd_p ph2 cd_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plates at 0.6 to 1.2 V, within 10 kohm at slow_cold
XMP_sh_d cd_p ph2b cd_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, the conducting half near 1.2 V

* late rise of the early phase
* ph2e and ph2 together close the resets and unity-gain switches only once ph2
* has risen, 1 to 2 ns after ph2e. That keeps X2 for the comparator while it
* resolves the strobe, and they still open on the fall of ph2e.
XMN_l1 ph2lb ph2e nl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMN_l2 nl ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the two-high stack
XMP_l1 ph2lb ph2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP_l2 ph2lb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN_li ph2l ph2lb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two resets, two boost drivers and their track
XMP_li ph2l ph2lb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset summing nodes to vrefn, opened early for bottom-plate sampling
XMN_rst_p s_p ph2l vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
XMN_rst_n s_n ph2l vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the p side

* offset storage capacitors
XCoffp_1 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ equal to Cs2
XCoffp_2 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCoffp_3 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCoffn_1 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to Coffp
XCoffn_2 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCoffn_3 g_n s_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* integrating capacitors, opened on the summing-node side in ph2
XCi2p_1 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 1.85 pF for a2 = 1/3
XCi2p_2 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_3 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_4 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_5 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_6 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_7 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_8 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2p_9 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_1 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to Ci2p
XCi2n_2 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_3 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_4 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_5 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_6 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_7 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_8 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCi2n_9 ci_n outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ci2 opens on the early phase, two inverters ahead of the Cd2 reference
* switches, so their turn-off charge stays on the Cd2 plates instead of Ci2.
XMN_ci_p ci_p ph1e s_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 V node, 1 kohm in series with 1.85 pF
XMN_ci_n ci_n ph1e s_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the p side

* unity-gain switches store the OTA offset in ph2
* They open on the early phase with the summing node. Their boost is referred to
* vrefn, since both terminals sit at the common mode, so no input current flows
* into the OTA output or Coff when they switch.
xug_p vdd vss outp g_p ph2l vrefn boosted_switch
xug_n vdd vss outn g_n ph2l vrefn boosted_switch

* OTA, inverting input on the p-side summing node
xota vdd vss g_n g_p outp outn cmfb vbn vbp vbnc vbpc ota2

* common-mode feedback, shared while the OTA is in unity gain
* The refresh pfets on vrefp take their gate from a driver on vrefp, so they stay
* off while vdd is absent and the references are present.
XMN_rb ph1b_ref ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two small gates
XMP_rb ph1b_ref ph1 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on vrefp, its well on vrefp
xcmfb vdd vss outp outn cmfb vbn vrefp vrefn ph1 ph1b_ref ph2 ph2b sc_cmfb

* wire loads scaled from integrator1's extraction
* Each net carries what the net with the same job in the drawn integrator1 has to
* vss, vdd, the references and the bias lines, since the second integrator is built
* from the same switches, DAC and CMFB and its tracks would run the same width.
cw_sp s_p vss 195f
cw_sn s_n vss 195f
cw_csp inp vss 150f
cw_csn inn vss 150f
cw_cdp cd_p vss 150f
cw_cdn cd_n vss 150f
cw_cip ci_p vss 190f
cw_cin ci_n vss 190f
cw_gp g_p vss 190f
cw_gn g_n vss 190f
cw_op outp vss 265f
cw_on outn vss 265f
cw_cmfb cmfb vss 150f
cw_selp selp vss 40f
cw_seln seln vss 40f
cw_ph1bref ph1b_ref vss 65f
cw_ph1 ph1 vss 75f
cw_ph1e ph1e vss 23f
cw_ph2 ph2 vss 115f
cw_ph2b ph2b vss 35f
cw_ph2e ph2e vss 3f
cw_ph2l ph2l vss 90f
cw_ph2lb ph2lb vss 8f
cw_nl nl vss 3f
cw_y y vss 20f
cw_yb yb vss 20f
cw_vbn vbn vss 145f
cw_vbp vbp vss 95f
cw_vbnc vbnc vss 60f
cw_vbpc vbpc vss 60f
.ends integrator2
