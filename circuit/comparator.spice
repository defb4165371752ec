.subckt comparator inp inn clk q q_b vdd vref vss

* STRONGARM
* 1/1 tail in triode limits the pair to 8 to 23 uA a side over the corners, which keeps it in weak inversion
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* low Vt for a 0.68 V common mode at ss, 1.62 V, -40 C; 8/0.3 gives gm/Id near 20 at 12 uA, for noise
XM1 d_p inp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2 d_n inn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
* Cascodes between each input device and its integration node keep the pair's drains below the
* precharged a_p, a_n, because the top plates sit at INN, down to ground, while the comparator
* precharges, and the pair then saw VDD less the top plate from gate to drain. Their gates sit at
* VREF: with the gates at VDD the drains crept up to 1.96 V over a long precharge at ff, 125 C,
* 1.98 V. 8/0.15 leaves the pair about 0.3 V at ss, -40 C, 1.62 V.
XM11 a_p vref d_p vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM12 a_n vref d_n vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
* 34 fF on each integration node sets the integration noise near 0.2 mV rms at 27 C
XC1 a_p vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 a_n vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* 2 um cross-coupled pairs regenerate the integrated difference in under 5 ns at ss, -40 C
XM3 o_p o_n a_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM4 o_n o_p a_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM5 o_p o_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XM6 o_n o_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* 1 um precharge restores VDD in under 1 ns at ss, -40 C, well inside the 77 ns reset
XM7 o_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM8 o_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM9 a_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XM10 a_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* BUFFERS
* The SR latch loads its set and reset inputs differently in each state, and on o_p and o_n that
* difference is an offset of about 0.5 mV whose sign follows the last decision. Two minimum
* inverters on each side give the StrongARM outputs the same load on both sides at every decision.
XMB1 b_p o_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMB2 b_p o_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMB3 s_b b_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMB4 s_b b_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMB5 b_n o_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMB6 b_n o_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMB7 r_b b_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMB8 r_b b_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0

* SR LATCH
* 0.84 um NAND pair: buffers and latch add 0.8 ns at ss, -40 C into a kit buffer and 5 fF of wire
XML1 q s_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML3 q s_b x_p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML4 x_p q_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML5 q_b r_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML6 q_b q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML7 q_b r_b x_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XML8 x_n q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
* Minimum NMOS followers hold each stack node a threshold below VDD while its lower device is off.
* Left floating, the node was kicked below ground as q_b or q fell and held there for hundreds of
* nanoseconds, which put 2.01 V across the upper device at 1.8 V. A PMOS pull-up held it at VDD,
* where the next kick took it 0.08 V above VDD at 1.98 V.
XML9 vdd q x_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XML10 vdd q_b x_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

.ends comparator
