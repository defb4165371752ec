.subckt top_reset y x inn rst rst_b vdd vss
* Y to INN: low-Vt pair as in sample_tg, 30 times as wide, so that Y stays at INN
* while the six sample_tg switches pull the bottom plates to the input
XMN y rst inn vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6
+ ad=5.08 as=5.08 pd=37 ps=37 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0
XMP y rst_b inn vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=12
+ ad=9.43 as=9.43 pd=68.8 ps=68.8 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0
* X to VSS: 100 Ohm once fully on. Its gate rises slowly through a long-channel PMOS from rst
* (about 20 ns at tt), so that X falls gently to ground and does not kick the LSB plates that
* the drivers still hold; it falls fast through an NMOS from rst_b, so X floats before the
* first DAC step.
XMX x x_gate vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4
+ ad=2.9 as=2.9 pd=21.2 ps=21.2 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
* 0.42/4: about 2 uA into 25 fF of switch gate
XMXR x_gate vss rst vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* minimum: empties the 25 fF gate in well under a nanosecond
XMXF x_gate rst_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends top_reset
