.subckt top_reset y x inn gate rst rst_b vdd vss
* Y to INN: standard Vt with its gate bootstrapped to INN + VDD, so one size passes 0 to 1.5 V.
* 4/0.5: about 1 kOhm at ss, -40 C, and 0.12 nA at 125 C with 0.68 V across it; 4/0.15 leaked
* 0.5 nA there.
XMY y gate inn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* X to VSS: 4/0.3, about 0.5 kOhm once fully on and 0.15 nA at 125 C with X at 1.35 V; the
* 16/0.15 of four fingers leaked 3.9 nA there. Its gate rises slowly through a long-channel PMOS
* from rst, so that X falls gently to ground and does not kick the LSB plates that the drivers
* still hold; it falls fast through an NMOS from rst_b, so X floats before the first DAC step.
XMX x x_gate vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* 0.42/4: about 2 uA into 15 fF of switch gate
XMXR x_gate vss rst vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* minimum: empties the 15 fF gate in well under a nanosecond
XMXF x_gate rst_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends top_reset
