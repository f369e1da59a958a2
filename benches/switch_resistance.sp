Switch on-resistance, bootstrap drive and sampling linearity

Vdd vdd 0 {vdd}

* level ramp for the resistance sweep
Vramp ramp 0 pwl(0 0.5 0.5u 0.5 8.5u 1.35 9u 1.35)

* bootstrapped switch held on
Venable enable 0 pulse(0 {vdd} 10n 0.3n 0.3n 1 2)
Rboot ramp a_boot 1k
Xramp vdd 0 a_boot b_boot enable bootstrap_switch
Iboot b_boot 0 50u

* boosted switch held on, its boost referred to 0.6 V
Rboosted ramp a_boosted 1k
Xboosted vdd 0 a_boosted b_boosted enable vrefn boosted_switch
Iboosted b_boosted 0 50u

* nfet with gate at vdd
Rnfet ramp a_nfet 1k
XMnfet a_nfet vdd b_nfet 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Infet b_nfet 0 50u

* pfet with its n-well on the source rail
Rpfet ramp a_pfet 1k
XMpfet a_pfet 0 b_pfet a_pfet sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipfet b_pfet 0 50u

* CMFB output transmission gate, sized as XMTpn1 and XMTpp1 of sc_cmfb
Rtg ramp a_tg 1k
XMtgn a_tg vdd b_tg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtgp a_tg 0 b_tg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Itg b_tg 0 50u

* Cd2 plate short, sized as XMN_sh_d and XMP_sh_d of integrator2
Rshort ramp a_short 1k
XMshortn a_short vdd b_short 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshortp a_short 0 b_short vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ishort b_short 0 50u

* input levels for the sampling test, one a clock after a warm-up clock at 0.9 V
Vlevel level 0 pwl(0 0.9 255.00n 0.9 256.00n 0.6 743.28n 0.6 744.28n 0.7 1231.56n 0.7 1232.56n 0.8 1719.84n 0.8 1720.84n 0.9 2208.12n 0.9 2209.12n 1.0 2696.40n 1.0 2697.40n 1.1 3184.68n 1.1 3185.68n 1.2)

* sample onto Cs1 through the bootstrapped switch, 236 ns track
Rsource level a_sample 1k
Vclock clock 0 pulse(0 {vdd} 10n 0.3n 0.3n 236n 488.28n)
Xsample vdd 0 a_sample b_sample clock bootstrap_switch
XCs1a b_sample plate sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1b b_sample plate sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1c b_sample plate sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs1d b_sample plate sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* hold the far plate at 0.6 V and open it 1 ns early for bottom-plate sampling
Vearly early 0 pulse(0 {vdd} 10n 0.3n 0.3n 235n 488.28n)
XMplate plate early vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* return Cs1 to 0.6 V between samples
* The reference phase leaves the plate far from the next input, so the switch closes across a real step.
Vreset reset 0 pulse(0 {vdd} 260n 0.3n 0.3n 220n 488.28n)
Vvrefn vrefn_source 0 0.6
Rvrefn vrefn_source vrefn 1k
XMreset b_sample reset vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold 0.6 V and 1.2 V behind the same switch for the turn-off disturbance
* Each far plate opens first, as in bottom-plate sampling, so only the 1 kohm source holds a and b.
Vkicklow kick_low_source 0 0.6
Rkicklow kick_low_source a_low 1k
Xlow vdd 0 a_low b_low clock bootstrap_switch
XCkicklowa b_low plate_low sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkicklowb b_low plate_low sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkicklowc b_low plate_low sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkicklowd b_low plate_low sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
Rvrefnlow vrefn_source vrefn_low 1k
XMplatelow plate_low early vrefn_low 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vkickhigh kick_high_source 0 1.2
Rkickhigh kick_high_source a_high 1k
Xhigh vdd 0 a_high b_high clock bootstrap_switch
XCkickhigha b_high plate_high sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkickhighb b_high plate_high sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkickhighc b_high plate_high sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCkickhighd b_high plate_high sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
Rvrefnhigh vrefn_source vrefn_high 1k
XMplatehigh plate_high early vrefn_high 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tighten the tolerance instead of capping the step at 0.05 ns
* At ngspice's default reltol the held samples carried up to 22 uV of solver error,
* 85.8 dB of linearity at fast_cold where reltol 1e-7 reads 97.0 dB.
.options reltol=1e-6
.tran 0.05n 8.6u 0 0.2n

.control
run
let failed = 0
let half = {vdd}/2

* sweep the on-resistance
echo sweeping on-resistance from 0.55 V to 1.25 V
let ron_boot = (v(a_boot)-v(b_boot))/50e-6
let ron_nfet = (v(a_nfet)-v(b_nfet))/50e-6
let ron_pfet = (v(a_pfet)-v(b_pfet))/50e-6
let ron_tg = (v(a_tg)-v(b_tg))/50e-6
let ron_short = (v(a_short)-v(b_short))/50e-6
let ron_boosted = (v(a_boosted)-v(b_boosted))/50e-6
let ron_bootstrap_max_ohm = 0
let ron_tg_max_ohm = 0
let ron_cd2_short_max_ohm = 0
let ron_boosted_max_ohm = 0

* take the largest resistance of each switch over the levels where it is used
let level = 0.55
while level < 1.2501
  let found = -1
  meas tran found find ron_boot when v(a_boot)=$&level cross=1
  if found < 0
    echo ERROR: bootstrap level $&level V not found
    let failed = 1
  end
  let ron_bootstrap_max_ohm = max(ron_bootstrap_max_ohm, found)
  if level > 0.6499 and level < 1.1501
    let found = -1
    meas tran found find ron_tg when v(a_tg)=$&level cross=1
    if found < 0
      echo ERROR: transmission gate level $&level V not found
      let failed = 1
    end
    let ron_tg_max_ohm = max(ron_tg_max_ohm, found)
    let found = -1
    meas tran found find ron_boosted when v(a_boosted)=$&level cross=1
    if found < 0
      echo ERROR: boosted switch level $&level V not found
      let failed = 1
    end
    let ron_boosted_max_ohm = max(ron_boosted_max_ohm, found)
  end
  if level > 0.5999 and level < 1.2001
    let found = -1
    meas tran found find ron_short when v(a_short)=$&level cross=1
    if found < 0
      echo ERROR: Cd2 plate short level $&level V not found
      let failed = 1
    end
    let ron_cd2_short_max_ohm = max(ron_cd2_short_max_ohm, found)
  end
  let level = level + 0.05
end
let ron_nfet_0v6_ohm = -1
let ron_pfet_1v2_ohm = -1
let ron_tg_0v9_ohm = -1
meas tran ron_nfet_0v6_ohm find ron_nfet when v(a_nfet)=0.6 cross=1
meas tran ron_pfet_1v2_ohm find ron_pfet when v(a_pfet)=1.2 cross=1
meas tran ron_tg_0v9_ohm find ron_tg when v(a_tg)=0.9 cross=1
if ron_nfet_0v6_ohm < 0 or ron_pfet_1v2_ohm < 0 or ron_tg_0v9_ohm < 0
  echo ERROR: single-level resistance not found
  let failed = 1
end

* read the boosted gate at both ends of the range
let overdrive = v(xramp.gate)-v(a_boot)
let boot_overdrive_0v55_v = -1
let boot_overdrive_1v25_v = -1
meas tran boot_overdrive_0v55_v find overdrive when v(a_boot)=0.55 cross=1
meas tran boot_overdrive_1v25_v find overdrive when v(a_boot)=1.25 cross=1
if boot_overdrive_0v55_v < 0 or boot_overdrive_1v25_v < 0
  echo ERROR: gate overdrive not found
  let failed = 1
end

* time the sampling switch at 0.6 V and 1.2 V
echo timing the sampling switch
let drive = v(xsample.gate)-v(a_sample)
let settled_06 = -1
let on_06 = -1
let gate_on_06 = -1
let off_06 = -1
let gate_off_06 = -1
meas tran settled_06 find drive at=698.28n
let target_06 = 0.9*settled_06
meas tran on_06 when v(clock)=half rise=1 from=493.28n
meas tran gate_on_06 when drive=target_06 rise=1 from=493.28n
meas tran off_06 when v(clock)=half fall=1 from=698.28n
meas tran gate_off_06 when drive=0 fall=1 from=698.28n
if settled_06 < 0 or on_06 < 0 or gate_on_06 < 0 or off_06 < 0 or gate_off_06 < 0
  echo ERROR: switch timing at 0.6 V not found
  let failed = 1
end
let settled_12 = -1
let on_12 = -1
let gate_on_12 = -1
let off_12 = -1
let gate_off_12 = -1
meas tran settled_12 find drive at=3627.96n
let target_12 = 0.9*settled_12
meas tran on_12 when v(clock)=half rise=1 from=3422.96n
meas tran gate_on_12 when drive=target_12 rise=1 from=3422.96n
meas tran off_12 when v(clock)=half fall=1 from=3627.96n
meas tran gate_off_12 when drive=0 fall=1 from=3627.96n
if settled_12 < 0 or on_12 < 0 or gate_on_12 < 0 or off_12 < 0 or gate_off_12 < 0
  echo ERROR: switch timing at 1.2 V not found
  let failed = 1
end
let boot_turn_on_ns = max(gate_on_06 - on_06, gate_on_12 - on_12)*1e9
let boot_turn_off_ns = max(gate_off_06 - off_06, gate_off_12 - off_12)*1e9

* fit the held samples against the input
echo fitting sampled levels
let charge = v(b_sample)-v(plate)
let input_levels = vector(7)
let held_levels = vector(7)
let in_0 = -1
let held_0 = -1
meas tran in_0 find v(a_sample) at=720.28n
meas tran held_0 find charge at=740.28n
if in_0 < 0 or held_0 < 0
  echo ERROR: sample 1 not found
  let failed = 1
end
let input_levels[0] = in_0
let held_levels[0] = held_0
let in_1 = -1
let held_1 = -1
meas tran in_1 find v(a_sample) at=1208.56n
meas tran held_1 find charge at=1228.56n
if in_1 < 0 or held_1 < 0
  echo ERROR: sample 2 not found
  let failed = 1
end
let input_levels[1] = in_1
let held_levels[1] = held_1
let in_2 = -1
let held_2 = -1
meas tran in_2 find v(a_sample) at=1696.84n
meas tran held_2 find charge at=1716.84n
if in_2 < 0 or held_2 < 0
  echo ERROR: sample 3 not found
  let failed = 1
end
let input_levels[2] = in_2
let held_levels[2] = held_2
let in_3 = -1
let held_3 = -1
meas tran in_3 find v(a_sample) at=2185.12n
meas tran held_3 find charge at=2205.12n
if in_3 < 0 or held_3 < 0
  echo ERROR: sample 4 not found
  let failed = 1
end
let input_levels[3] = in_3
let held_levels[3] = held_3
let in_4 = -1
let held_4 = -1
meas tran in_4 find v(a_sample) at=2673.40n
meas tran held_4 find charge at=2693.40n
if in_4 < 0 or held_4 < 0
  echo ERROR: sample 5 not found
  let failed = 1
end
let input_levels[4] = in_4
let held_levels[4] = held_4
let in_5 = -1
let held_5 = -1
meas tran in_5 find v(a_sample) at=3161.68n
meas tran held_5 find charge at=3181.68n
if in_5 < 0 or held_5 < 0
  echo ERROR: sample 6 not found
  let failed = 1
end
let input_levels[5] = in_5
let held_levels[5] = held_5
let in_6 = -1
let held_6 = -1
meas tran in_6 find v(a_sample) at=3649.96n
meas tran held_6 find charge at=3669.96n
if in_6 < 0 or held_6 < 0
  echo ERROR: sample 7 not found
  let failed = 1
end
let input_levels[6] = in_6
let held_levels[6] = held_6
let mean_in = mean(input_levels)
let mean_held = mean(held_levels)
let slope = mean((input_levels-mean_in)*(held_levels-mean_held))/mean((input_levels-mean_in)*(input_levels-mean_in))
let residual = held_levels - mean_held - slope*(input_levels-mean_in)
let sampling_inl_uv = vecmax(abs(residual))*1e6
let sampling_gain = slope
let sampling_linearity_db = 20*log10(0.6e6/max(sampling_inl_uv, 1e-3))

* read the disturbance of the second turn-off, against the levels just before the clock falls
echo measuring the turn-off disturbance
let level_b_low = -1
let level_b_high = -1
let level_a_low = -1
let level_a_high = -1
meas tran level_b_low find v(b_low) at=734.28n
meas tran level_b_high find v(b_high) at=734.28n
meas tran level_a_low find v(a_low) at=734.28n
meas tran level_a_high find v(a_high) at=734.28n
if level_b_low < 0 or level_b_high < 0 or level_a_low < 0 or level_a_high < 0
  echo ERROR: levels before the turn-off not found
  let failed = 1
end
let excursion_b_low = abs(v(b_low)-level_b_low)
let excursion_b_high = abs(v(b_high)-level_b_high)
let excursion_a_low = abs(v(a_low)-level_a_low)
let excursion_a_high = abs(v(a_high)-level_a_high)
let kick_b_low = -1
let kick_b_high = -1
let kick_a_low = -1
let kick_a_high = -1
meas tran kick_b_low max excursion_b_low from=734.28n to=744.28n
meas tran kick_b_high max excursion_b_high from=734.28n to=744.28n
meas tran kick_a_low max excursion_a_low from=734.28n to=744.28n
meas tran kick_a_high max excursion_a_high from=734.28n to=744.28n
if kick_b_low < 0 or kick_b_high < 0 or kick_a_low < 0 or kick_a_high < 0
  echo ERROR: turn-off excursion not found
  let failed = 1
end
let turnoff_kick_0v6_mv = kick_b_low*1e3
let turnoff_kick_1v2_mv = kick_b_high*1e3
let turnoff_kick_difference_mv = abs(kick_b_high-kick_b_low)*1e3
let turnoff_input_kick_0v6_mv = kick_a_low*1e3
let turnoff_input_kick_1v2_mv = kick_a_high*1e3

* find the largest voltage across the boosted device pairs
* Only pairs that touch a boosted node are listed, because the enable logic
* swings between the rails.
echo checking terminal voltages of the boosted nodes
let max_terminal_v = 0
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.gate) - v(a_boot))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.gate) - v(b_boot))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.gate) - v(a_sample))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.gate) - v(b_sample))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.bottom) - v(a_boot))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.bottom) - v(a_sample))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.xdriver.top) - v(xramp.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.xdriver.top) - v(vdd))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.gate) - v(xramp.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.gate) - v(xramp.xdriver.mid))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.xdriver.control) - v(xramp.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xramp.gate) - v(xramp.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.xdriver.top) - v(xsample.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.xdriver.top) - v(vdd))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.gate) - v(xsample.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.gate) - v(xsample.xdriver.mid))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.xdriver.control) - v(xsample.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xsample.gate) - v(xsample.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.xdriver.top) - v(xboosted.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.xdriver.top) - v(vdd))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.gate) - v(xboosted.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.gate) - v(xboosted.xdriver.mid))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.xdriver.control) - v(xboosted.xdriver.top))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.gate) - v(xboosted.bottom))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.gate) - v(a_boosted))))
let max_terminal_v = max(max_terminal_v, vecmax(abs(v(xboosted.gate) - v(b_boosted))))

* print figures
if failed = 0
  print ron_bootstrap_max_ohm ron_boosted_max_ohm ron_nfet_0v6_ohm ron_pfet_1v2_ohm ron_tg_max_ohm ron_tg_0v9_ohm
  print ron_cd2_short_max_ohm
  print boot_overdrive_0v55_v boot_overdrive_1v25_v boot_turn_on_ns boot_turn_off_ns max_terminal_v
  print sampling_inl_uv sampling_linearity_db sampling_gain
  print turnoff_kick_0v6_mv turnoff_kick_1v2_mv turnoff_kick_difference_mv
  print turnoff_input_kick_0v6_mv turnoff_input_kick_1v2_mv
else
  echo ERROR: figures withheld because a measure failed
end
.endc
.end
