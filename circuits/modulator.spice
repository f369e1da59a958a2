* Second-order delta-sigma modulator
.subckt modulator vdd vss inp inn vrefp vrefn ibias clk bit_out

* bias and clocks
xbias vdd vss ibias vbn vbp vbnc vbpc bias
xclock vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clock_generator

* loop filter
xint1 vdd vss inp inn x1p x1n vrefp vrefn y yb ready ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator1
xint2 vdd vss x1p x1n x2p x2n vrefp vrefn y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbnc vbpc integrator2

* quantizer, strobed on the fall of ph1
xcomp vdd vss x2p x2n ph1b y yb ready comparator

* output buffer
XMN_b1 y_buf y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch
XMP_b1 y_buf y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMN_b2 bit_out y_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the decimator input and pin
XMP_b2 bit_out y_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the decimator input and pin

* wire loads between blocks, scaled from integrator1's extraction
* Each run is taken as one track across integrator1's width for every block it
* reaches, at what that block's own track of the same kind has to vss, vdd, the
* references and the bias lines: 190 fF for a shielded analog track (g, s and ci),
* 92 fF for a phase line (mean of ph1, ph1e and ph2), and the net itself for y, yb,
* ready and the bias lines. ph1eb and ph2eb reach no block.
cw_x1p x1p vss 190f
cw_x1n x1n vss 190f
cw_x2p x2p vss 190f
cw_x2n x2n vss 190f
cw_y y vss 35f
cw_yb yb vss 35f
cw_ready ready vss 65f
cw_ph1 ph1 vss 185f
cw_ph1b ph1b vss 185f
cw_ph1e ph1e vss 185f
cw_ph2 ph2 vss 185f
cw_ph2b ph2b vss 90f
cw_ph2e ph2e vss 90f
cw_vbn vbn vss 285f
cw_vbp vbp vss 190f
cw_vbnc vbnc vss 120f
cw_vbpc vbpc vss 120f
cw_ybuf y_buf vss 6f
cw_bitout bit_out vss 3f
.ends modulator
