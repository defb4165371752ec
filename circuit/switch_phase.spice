.subckt switch_phase sample gate_bp gate_bn vref vss

* The PMOS halves take the complement of sample from three inverters on VREF. An off PMOS then
* sees VREF, not VDD, plus the dip of a plate below ground, and with the input never above VREF
* it still has no overdrive while off. The first stage takes sample on 5 V devices, because sample
* overshoots VDD by about 50 mV as it falls.
* The PMOS must close ahead of the bootstrapped gate at r0, so that the S plate, held at VSS until
* then, is on its way to the input before the NMOS gate rises; it opens with the NMOS at r3.
* 5 V pair, 2/0.5 and 8/0.5: the fast stage that sample can drive without overstress. The pull-up's
* overlap couples sample's falling edge into sample_vref_b, which dips to about -0.4 V at ff,
* 125 C, 1.9 V across XMG2P. No capacitor is added there, because 10 fF that held the dip to
* -0.26 V delayed the r3 edge by 0.2 ns at ss, -40 C and the late PMOS added to the plate kick.
XMG1N sample_vref_b sample vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMG1P sample_vref_b sample vref vref sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2
+ ad=1.16 as=2.32 pd=5.16 ps=10.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
* 4/0.15 and 2/0.15: drives both output stages
XMG2N sample_vref sample_vref_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMG2P sample_vref sample_vref_b vref vref sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* Output stage of each side: 32 PMOS gates and 10 fF of wire, about 40 fF. The 6/0.15 pull-up
* lifts it in about 0.1 ns, so the PMOS opens at nearly the same time at any input level.
XMGPN gate_bp sample_vref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMGPP gate_bp sample_vref vref vref sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
XMGNN gate_bn sample_vref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMGNP gate_bn sample_vref vref vref sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
.ends switch_phase
