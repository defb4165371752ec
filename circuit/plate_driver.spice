.subckt plate_driver d en en_b out vref vdd vss

* GATES ON VREF
* Both gates run from VREF, so their outputs and stack nodes stay between VSS and VREF. On VDD a
* kicked stack node put 2.02 V across XMPD2 at tt, and a plate dragged below ground put more than
* 1.98 V from the output gates to the plate at 1.98 V. The lower off level of the pull-up gate
* also lets the high-Vt PMOS turn on as early as a standard one on VDD did.

* PULL-UP GATE: NAND of d and en
* Minimum devices: each gate drives only one output-stage gate of about 15 fF.
XMNU1 up d up_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMNU2 up_stack en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPU1 up d vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPU2 up en vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* PULL-DOWN GATE: NOR of d and en_b
* The series PMOS are doubled to match the single NMOS of the NAND.
XMND1 down d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMND2 down en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMPD1 down_stack d vref vref sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMPD2 down en_b down_stack vref sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* OUTPUT STAGE ON VREF
* Every PMOS of the driver sits in one well at VREF, so the output PMOS has no body effect. Its
* gate is held at VREF when off, so it is high-Vt: about 0.5 nA at ff, 125 C, where a standard
* 8/0.15 held off by 0.12 V leaked 1.1 uA a bank through the sampling resistors at 1.62 V and a
* low-Vt one 5 uA. 10.5/0.15 gives the on-current of that 8/0.15, about 1.6 kOhm at ss, -40 C,
* a time constant near 1 ns on the 16-unit group.
XMPO out up vref vref sky130_fd_pr__pfet_01v8_hvt W=10.5 L=0.15 nf=2
+ ad=1.5225 as=3.045 pd=6.41 ps=12.82 nrd=0.0276 nrs=0.0276 sa=0 sb=0 sd=0
* 1.4/0.15 with its gate at VREF still matches the PMOS. Plates that fall faster than the bit 9
* plate rises drag the floating top plate below ground at the sampling edge.
XMNO out down vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1
+ ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207 sa=0 sb=0 sd=0
.ends plate_driver
