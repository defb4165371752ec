.subckt bootstrap in gate on vdd vss

* EDGE ORDER
* Every device except the input stage has the 5 V oxide. The boosted side (the gate, both plates
* and the pass node) swings beyond the rails, and the inverters after the input stage overshoot
* the rail by up to 0.13 V at 1.98 V when on moves in 50 ps. When on falls, the pass node is
* kicked up to the top plate before on_late falls, so the top plate stays where it is while the
* switch gate is emptied, and the bottom plate is pulled to ground only once the gate is low.
* Left joined to the gate, the top plate followed it down and dragged the bottom plate and IN
* 0.56 V below the input at 1.98 V.
* minimum input stage: the only 1.8 V inverter, so the phase chain's edges reach nothing else
XMIN1 on_b on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMIP1 on_b on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* 2/0.5: on_late empties the switch gate through XMD
XMIN2 on_late on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMIP2 on_late on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* BOTTOM PLATE HOLD
* bottom_off falls only once the switch gate is up (XMIG) and rises only once it is down (XMIQ),
* so XMB never holds the bottom plate while XMI joins it to IN.
* 1/0.5: releases the hold within about 0.5 ns of the gate rising, which sets how long XMB and
* XMI together pull IN towards ground
XMIG bottom_off gate bottom_hold vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMIN3 bottom_hold on_late vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* minimum 5 V pull-up in series with the gate's own check
XMIP3 bottom_rise on_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMIQ bottom_off gate bottom_rise vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 10 fF makes the hold the slow branch
XCH bottom_off vss sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24

* BOOST CAPACITOR
* 600 fF against about 40 fF on the gate and 20 fF on the top plate: the gate sits about
* 0.93 VDD above IN
XCB top bottom sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3

* CHARGE WHILE OFF
* The charge device's well rides on the top plate, so it blocks once the plate is lifted.
* 1/0.5 refills the plate in about 45 ns after a cold start at 1.5 V.
XMC vdd gate top top sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* 1/0.5: the bottom plate dips about 0.3 V while the top plate shares its charge with the
* gate, which only 5 V devices see; 2/0.5 held it closer but pulled IN down harder at turn-on
XMB bottom bottom_off vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* LIFT WHILE ON
* on pulls the pass device's gate to the bottom plate, then the switch gate holds it there.
XMK pass on bottom vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 0.42/1: weak enough that the kick at turn-off outlasts it
XMH pass gate bottom vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* 2/0.5: fills the gate in about 9 ns at 1.62 V, ss, -40 C; the slower rise spreads the
* charge sharing between the plates when the sampling switches close at r0
XMT gate pass top top sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* 1/0.5: holds the pass node at the top plate once the gate has fallen
XMU pass gate top top sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* 1/0.5: with the 5 V oxide it turns on later at turn-on, which cut the dip on IN from 0.67 V
* to 0.49 V at 1.5 V, and the bottom plate's dip below ground reaches no 1.8 V device
XMI bottom gate in vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* TURN-OFF KICK
* A 5 V inverter from on, so that the pass node's own swing, which the capacitor couples back,
* lands on no 1.8 V device. 25 fF against about 10 fF on the pass node lifts it about 0.7 VDD
* above the bottom plate before XMD starts. While on, the capacitor hangs from the boosted side,
* so IN has to lift it: 50 fF left YP 8 mV lower when the plates moved to the input at r0, for
* the same kick on IN at turn-off.
* minimum sizes, which couple the least of the kick back onto on
XMKN kick on vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMKP kick on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCK kick pass sky130_fd_pr__cap_mim_m3_1 W=3.54 L=3.54

* DISCHARGE
* Its gate at VDD keeps it off while the switch gate is above VDD. 4/0.5 empties the gate in
* about 0.6 ns at 1.98 V and 0.9 ns at 1.62 V, ss, -40 C.
XMD gate vdd on_late vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends bootstrap
