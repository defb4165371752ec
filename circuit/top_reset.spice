.subckt top_reset y x inn gate rst rst_b vdd vss
* Y to INN: standard Vt with its gate bootstrapped to INN + VDD, so one size passes 0 to 1.5 V.
* 4/0.5: about 1 kOhm at ss, -40 C, and 0.12 nA at 125 C with 0.68 V across it; 4/0.15 leaked
* 0.5 nA there.
XMY y gate inn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* X to VSS: 32/0.3, about 70 Ohm once fully on. At r1 the LSB plates that return to VSS pull
* X down through their units, and X drags the plates that hold at VSS with it. The 4/0.3 let X
* reach -0.58 V and bp3 -0.32 V. With the trim switches, X leaks 1.7 nA at ff, 125 C with X at
* 1.35 V, where the 16/0.15 of four fingers leaked 3.9 nA.
XMX x x_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.3 nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0
* Its gate rises slowly through a long-channel PMOS from rst, so that X falls gently to ground
* and does not kick the LSB plates that the drivers still hold. 0.42/2: about 4 uA into 120 fF.
XMXR x_gate vss rst vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* It falls fast through an NMOS from rst_b, so X floats before the first DAC step.
XMXF x_gate rst_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends top_reset
