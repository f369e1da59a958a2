* Made-up integrators for the capacitor sums of scripts/model_parameters.py
.subckt integrator1 vdd vss inp inn outp outn
XCs1p_1 s_p cs_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCs1p_2 cs_p s_p sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
XCs1n_1 s_n cs_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCoffp_1 g_p s_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one unit
XCi1p_1 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCi1p_2 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCi1p_3 ci_p outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMN_ci_p ci_p ph2 s_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 s_p cs_p 10f
Cw1 s_p vss 100f
Cw2 ci_p vss 50f
Cw3 ci_p s_n 20f
Cw4 s_p ci_p 30f
Cw5 ci_p outp 5f
Cw6 g_p s_p 1.5e-15
Cw7 outp vss 70f
.ends integrator1
