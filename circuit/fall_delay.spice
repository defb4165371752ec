.subckt fall_delay in out vdd vss
* A falling input reaches out about 30 ns late at tt, a rising one within a nanosecond. The weak
* PMOS charges 80 fF; the strong NMOS empties it.
* 0.42/4: weak pull-up, about 30 ns into the slow node at tt
XMP slow in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 1/0.15: empties the slow node in under a nanosecond
XMN slow in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* 80 fF sets the delay with the weak pull-up
XC slow vss sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
* output inverter, sized for one phase-chain gate load; the node restores a clean edge
XMPO out slow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNO out slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
.ends fall_delay
