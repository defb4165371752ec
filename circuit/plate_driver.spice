.subckt plate_driver d en en_b out vref vdd vss

* PULL-UP GATE: NAND of d and en, on VDD
* Minimum devices: each gate drives only one output-stage gate of about 5 fF.
XMNU1 up d up_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMNU2 up_stack en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPU1 up d vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPU2 up en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* PULL-DOWN GATE: NOR of d and en_b, on VDD
XMND1 down d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMND2 down en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPD1 down_stack d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMPD2 down en_b down_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* OUTPUT STAGE ON VREF
* The PMOS sits in its own well at VREF, so it has no body effect, and a gate at VDD
* holds it off. 8/0.15 gives about 1.6 kOhm at ss, -40 C, a time constant near 1 ns
* on the 16-unit group, which is the largest load that one size serves. A low-Vt PMOS
* held off by only VDD - VREF leaked 5 uA at ff, 125 C, 1.62 V into the tracking plates.
XMPO out up vref vref sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2
+ ad=1.16 as=2.32 pd=5.16 ps=10.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
* 1.4/0.15 matches the PMOS. Plates that fall faster than the bit 9 plate rises drag
* the floating top plate below ground at the sampling edge.
XMNO out down vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1
+ ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207 sa=0 sb=0 sd=0
.ends plate_driver
