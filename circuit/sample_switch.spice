.subckt sample_switch a b gate gate_b vss vdd
* One per capacitor unit, so every group tracks with the same time constant. The NMOS gate sits a
* near-constant VDD above the input, which keeps the resistance flat over 0 to 1.5 V.
XMN a gate b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
* Minimum PMOS: it only makes up the NMOS body effect near the top of the range, and its charge at
* turn-off opposes the NMOS charge on the plate.
XMP a gate_b b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
.ends sample_switch
