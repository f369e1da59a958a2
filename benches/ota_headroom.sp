OTA saturation margins at the largest state swing

* supply and bias current from the bench
vsup vdd 0 {vdd}
iref vdd ibx 10u
rref ibx ibias 1k
xbias vdd 0 ibias vbn vbp vbnc vbpc bias

* hold the first OTA's outputs at 0.9 V +- vod/2 with a DC loop on its inputs
* The loop puts both inputs at the output common mode, as the unity-gain phase
* leaves them on Coff for the integrating phase. A servo on cmfb stands for the
* settled switched-capacitor CMFB and holds that common mode at 0.9 V.
x1 vdd 0 inp1 inn1 outp1 outn1 cmfb1 vbn vbp vbnc vbpc ota1
vop1 inn1 outp1 dc 0
von1 inp1 outn1 dc 0
bsrv1 cmfb1 0 v = v(vbn) + 50*((v(outp1)+v(outn1))/2 - 0.9)

* hold the second OTA the same way
x2 vdd 0 inp2 inn2 outp2 outn2 cmfb2 vbn vbp vbnc vbpc ota2
vop2 inn2 outp2 dc 0
von2 inp2 outn2 dc 0
bsrv2 cmfb2 0 v = v(vbn) + 50*((v(outp2)+v(outn2))/2 - 0.9)

* start the operating point at the common mode
.nodeset v(outp1)=0.9 v(outn1)=0.9 v(inp1)=0.9 v(inn1)=0.9 v(outp2)=0.9 v(outn2)=0.9 v(inp2)=0.9 v(inn2)=0.9

.control
set wr_singlescale

* take each device's margin, the smallest over both signs of the swing
* A probe that does not resolve leaves m at missing, which the check below catches.
let vod = 0.5
let big = 1e3
let missing = -1e6
let ota1_tail = big
let ota1_input = big
let ota1_psource = big
let ota1_pcascode = big
let ota1_ncascode = big
let ota1_sink = big
let ota2_tail = big
let ota2_input = big
let ota2_psource = big
let ota2_pcascode = big
let ota2_ncascode = big
let ota2_sink = big

foreach sign 1 -1
  let half = $sign*vod/2
  alter vop1 dc = -$&half
  alter von1 dc = $&half
  alter vop2 dc = -$&half
  alter von2 dc = $&half
  op

  * check that the loop reached the state
  let out1 = v(outp1) - v(outn1)
  let out2 = v(outp2) - v(outn2)
  let cm1 = (v(outp1) + v(outn1))/2
  let cm2 = (v(outp2) + v(outn2))/2
  let in1 = (v(inp1) + v(inn1))/2
  let in2 = (v(inp2) + v(inn2))/2
  echo "swing $sign: ota1 out $&out1 cm $&cm1 in $&in1, ota2 out $&out2 cm $&cm2 in $&in2"
  if abs(out1 - 2*half) > 5m or abs(out2 - 2*half) > 5m or abs(cm1 - 0.9) > 5m or abs(cm2 - 0.9) > 5m
    echo "error: the outputs did not reach the state"
    quit 1
  end

  * first OTA
  let m = missing
  let m = abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_tail = min(ota1_tail, m)
  let m = missing
  let m = abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_input = min(ota1_input, m)
  let m = missing
  let m = abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_input = min(ota1_input, m)
  let m = missing
  let m = abs(@m.x1.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
  let ota1_psource = min(ota1_psource, m)
  let m = missing
  let m = abs(@m.x1.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
  let ota1_psource = min(ota1_psource, m)
  let m = missing
  let m = abs(@m.x1.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
  let ota1_pcascode = min(ota1_pcascode, m)
  let m = missing
  let m = abs(@m.x1.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
  let ota1_pcascode = min(ota1_pcascode, m)
  let m = missing
  let m = abs(@m.x1.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_ncascode = min(ota1_ncascode, m)
  let m = missing
  let m = abs(@m.x1.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_ncascode = min(ota1_ncascode, m)
  let m = missing
  let m = abs(@m.x1.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_sink = min(ota1_sink, m)
  let m = missing
  let m = abs(@m.x1.xmnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnn.msky130_fd_pr__nfet_01v8[vdsat])
  let ota1_sink = min(ota1_sink, m)

  * second OTA
  let m = missing
  let m = abs(@m.x2.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_tail = min(ota2_tail, m)
  let m = missing
  let m = abs(@m.x2.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_input = min(ota2_input, m)
  let m = missing
  let m = abs(@m.x2.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_input = min(ota2_input, m)
  let m = missing
  let m = abs(@m.x2.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
  let ota2_psource = min(ota2_psource, m)
  let m = missing
  let m = abs(@m.x2.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
  let ota2_psource = min(ota2_psource, m)
  let m = missing
  let m = abs(@m.x2.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
  let ota2_pcascode = min(ota2_pcascode, m)
  let m = missing
  let m = abs(@m.x2.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
  let ota2_pcascode = min(ota2_pcascode, m)
  let m = missing
  let m = abs(@m.x2.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_ncascode = min(ota2_ncascode, m)
  let m = missing
  let m = abs(@m.x2.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_ncascode = min(ota2_ncascode, m)
  let m = missing
  let m = abs(@m.x2.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_sink = min(ota2_sink, m)
  let m = missing
  let m = abs(@m.x2.xmnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmnn.msky130_fd_pr__nfet_01v8[vdsat])
  let ota2_sink = min(ota2_sink, m)
end

* check that every device probe resolved
let worst = min(min(min(ota1_tail, ota1_input), min(ota1_psource, ota1_pcascode)), min(ota1_ncascode, ota1_sink))
let worst = min(worst, min(min(min(ota2_tail, ota2_input), min(ota2_psource, ota2_pcascode)), min(ota2_ncascode, ota2_sink)))
if worst < missing/2
  echo "error: a device parameter probe did not resolve"
  quit 1
end

* report in mV, each OTA's worst device last
let ota1_tail_mv = 1e3*ota1_tail
let ota1_input_mv = 1e3*ota1_input
let ota1_psource_mv = 1e3*ota1_psource
let ota1_pcascode_mv = 1e3*ota1_pcascode
let ota1_ncascode_mv = 1e3*ota1_ncascode
let ota1_sink_mv = 1e3*ota1_sink
let ota1_headroom_mv = min(min(min(ota1_tail_mv, ota1_input_mv), min(ota1_psource_mv, ota1_pcascode_mv)), min(ota1_ncascode_mv, ota1_sink_mv))
let ota2_tail_mv = 1e3*ota2_tail
let ota2_input_mv = 1e3*ota2_input
let ota2_psource_mv = 1e3*ota2_psource
let ota2_pcascode_mv = 1e3*ota2_pcascode
let ota2_ncascode_mv = 1e3*ota2_ncascode
let ota2_sink_mv = 1e3*ota2_sink
let ota2_headroom_mv = min(min(min(ota2_tail_mv, ota2_input_mv), min(ota2_psource_mv, ota2_pcascode_mv)), min(ota2_ncascode_mv, ota2_sink_mv))
echo "ota1_tail_mv = $&ota1_tail_mv"
echo "ota1_input_mv = $&ota1_input_mv"
echo "ota1_psource_mv = $&ota1_psource_mv"
echo "ota1_pcascode_mv = $&ota1_pcascode_mv"
echo "ota1_ncascode_mv = $&ota1_ncascode_mv"
echo "ota1_sink_mv = $&ota1_sink_mv"
echo "ota2_tail_mv = $&ota2_tail_mv"
echo "ota2_input_mv = $&ota2_input_mv"
echo "ota2_psource_mv = $&ota2_psource_mv"
echo "ota2_pcascode_mv = $&ota2_pcascode_mv"
echo "ota2_ncascode_mv = $&ota2_ncascode_mv"
echo "ota2_sink_mv = $&ota2_sink_mv"
echo "ota1_headroom_mv = $&ota1_headroom_mv"
echo "ota2_headroom_mv = $&ota2_headroom_mv"
.endc
.end
