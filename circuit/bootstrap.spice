.subckt bootstrap in gate on vdd vss

* EDGE ORDER
* When on falls, the switch gate is emptied into on_late first, and the capacitor's bottom plate
* is pulled down one slow inverter later, while the input device is turning off. When on rises,
* the bottom plate is held at ground until the switch gate has taken its share of the top
* plate's charge. Released at once, it was dragged to -0.6 V and put 2.2 V across XMK.
XMIN1 on_b on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMIP1 on_b on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMIN2 on_late on_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMIP2 on_late on_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* A 5 V device on top of the stack, because its gate is the switch gate at up to VDD + IN, and
* the falling gate pulls the node below it under ground
XMIG bottom_off gate bottom_hold vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMIN3 bottom_hold on_late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMIP3 bottom_off on_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 10 fF keeps bottom_off from being pulled below ground by the overlap of XMIN3 and XMIP3 when
* on_late falls (-0.28 V without it at 1.8 V), and makes the third inverter the slow one.
XCH bottom_off vss sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24

* BOOST CAPACITOR
* 600 fF against about 40 fF on the gate and 20 fF on the top plate: the gate sits about
* 0.94 VDD above IN, 1.86 V at 1.98 V
XCB top bottom sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3

* CHARGE WHILE OFF
* The charge device's well rides on the top plate, so it blocks once the plate is lifted.
XMC vdd gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 1/0.3: slow enough that the input device is off before the bottom plate has moved far, so
* that turning off pulls little charge out of IN
XMB bottom bottom_off vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* LIFT WHILE ON
* on_late pulls the pass device's gate to the bottom plate, then the switch gate holds it there.
XMK pass on_late bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMH pass gate bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMT gate pass top top sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMU pass gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI bottom gate in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

* DISCHARGE
* A 5 V device, because its drain starts at VDD + IN while on_late falls to ground; a 1.8 V
* device there saw 2.4 V from drain to source. Its gate at VDD keeps it off while the switch
* gate is above VDD.
XMD gate vdd on_late vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends bootstrap
