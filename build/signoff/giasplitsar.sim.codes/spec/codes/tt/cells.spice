* The cells of bench codes
* trim_switch
.subckt trim_switch bot trim vss
XM1 bot trim vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.ends trim_switch
