.subckt sample_tg a b on on_b vdd vss
* low-Vt pair: the standard devices do not pass 0.6 to 1.1 V at ss, 1.62 V, -40 C
* 1/0.15: about 9 kOhm worst over 0 to 1.5 V, so the 16-unit group settles in 12 ns
* and the bank stays weak against top_reset
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* 2/0.35: matches the NMOS near mid-range and carries the top of the range
XMP a on_b b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends sample_tg
