.subckt top_reset y x inn rst rst_b vdd vss
* Y to INN: low-Vt pair as in sample_tg, 30 times as wide, so that Y stays at INN
* while the six sample_tg switches pull the bottom plates to the input
XMN y rst inn vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6
+ ad=5.08 as=5.08 pd=37 ps=37 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0
XMP y rst_b inn vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=12
+ ad=9.43 as=9.43 pd=68.8 ps=68.8 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0
* X to VSS: 100 Ohm, so X stays near ground while the LSB plates fall to VSS at the start of tracking
XMX x rst vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4
+ ad=2.9 as=2.9 pd=21.2 ps=21.2 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
.ends top_reset
