.subckt sample_resistor a b vss
* 10 kOhm of high-resistance poly ahead of each sampling bank. When sample closes, the bottom
* plates move from the code to the input while the top plate is tied to INN through a 2 kOhm
* source; this resistor keeps the share of that step seen on the top plate near 0.2.
XR a b vss sky130_fd_pr__res_high_po_0p35 L=9 mult=1
.ends sample_resistor
