.subckt trim_switch bot trim vss
* 0.84/0.15: Ron about 2 kOhm at ss, -40 C, so 0.2 ns with the 2-unit trim capacitor;
* standard Vt keeps the off leakage into the floating bottom plate low at 125 C
XM1 bot trim vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.ends trim_switch
