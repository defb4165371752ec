.subckt sar_analog inp inn vref vdd vss track top_rst drive comp_clk
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim3 trim2 trim1 trim0 comp

* PHASES
* At r0 top_reset closes while every driver still holds the code; the MSB and S drivers let go
* two gate delays later, and sample_tg closes after four. The LSB plates stay at the code until
* r1, by which time top_reset holds X at ground. At r3 top_reset opens first, then sample_tg,
* and the drivers take over after three delays (bit 9) and four (the rest).
* buf_8 and inv_8 for about 0.5 pF of switch gates
Xbr0 top_rst vss vss vdd vdd rst_a sky130_fd_sc_hd__buf_2
Xbr1 rst_a vss vss vdd vdd rst sky130_fd_sc_hd__buf_8
Xir1 rst_a vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_8

Xdt1 track vss vss vdd vdd track_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xdt2 track_d1 vss vss vdd vdd track_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xdt3 track_d2 vss vss vdd vdd track_d3 sky130_fd_sc_hd__dlygate4sd3_1
Xdt4 track_d3 vss vss vdd vdd track_d4 sky130_fd_sc_hd__dlygate4sd3_1
Xst1 track_d2 track_d4 vss vss vdd vdd sample_b sky130_fd_sc_hd__nand2_2
Xst2 sample_b vss vss vdd vdd sample sky130_fd_sc_hd__inv_4

Xdd1 drive vss vss vdd vdd drive_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xdd2 drive_d1 vss vss vdd vdd drive_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xdd3 drive_d2 vss vss vdd vdd drive_d3 sky130_fd_sc_hd__dlygate4sd3_1
Xdd4 drive_d3 vss vss vdd vdd drive_d4 sky130_fd_sc_hd__dlygate4sd3_1
Xen1 drive_d2 drive_d4 vss vss vdd vdd msb_en_b sky130_fd_sc_hd__nand2_2
Xen2 msb_en_b vss vss vdd vdd msb_en sky130_fd_sc_hd__inv_4
* Bit 9 takes its plate one delay before the other MSB drivers at r3, so that its plate is held
* when the others fall and pull the floating top plate down with them.
Xen3 drive_d2 drive_d3 vss vss vdd vdd bit9_en_b sky130_fd_sc_hd__nand2_2
Xen4 bit9_en_b vss vss vdd vdd bit9_en sky130_fd_sc_hd__inv_4

* CODE
Xc9 dac9 vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
Xc8 dac8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
Xc7 dac7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
Xc6 dac6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
Xc5 dac5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
Xc4 dac4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
Xc3 dac3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xc2 dac2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xc1 dac1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xc0 dac0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2

* P SIDE
* Drivers are repeated in proportion to their plates (four on 16 units, two on 8), so the big
* groups settle with one time constant and a plate that holds is not dragged by its neighbours.
Xtp9 inp bp9 sample sample_b vdd vss sample_tg
Xtp8 inp bp8 sample sample_b vdd vss sample_tg
Xtp7 inp bp7 sample sample_b vdd vss sample_tg
Xtp6 inp bp6 sample sample_b vdd vss sample_tg
Xtp5 inp bp5 sample sample_b vdd vss sample_tg
Xtps inp sp sample sample_b vdd vss sample_tg
Xdp9a d9 bit9_en bit9_en_b bp9 vref vdd vss plate_driver
Xdp9b d9 bit9_en bit9_en_b bp9 vref vdd vss plate_driver
Xdp9c d9 bit9_en bit9_en_b bp9 vref vdd vss plate_driver
Xdp9d d9 bit9_en bit9_en_b bp9 vref vdd vss plate_driver
Xdp8a d8 msb_en msb_en_b bp8 vref vdd vss plate_driver
Xdp8b d8 msb_en msb_en_b bp8 vref vdd vss plate_driver
Xdp7 d7 msb_en msb_en_b bp7 vref vdd vss plate_driver
Xdp6 d6 msb_en msb_en_b bp6 vref vdd vss plate_driver
Xdp5 d5 msb_en msb_en_b bp5 vref vdd vss plate_driver
Xdps vss msb_en msb_en_b sp vref vdd vss plate_driver
Xdp4a d4 vdd vss bp4 vref vdd vss plate_driver
Xdp4b d4 vdd vss bp4 vref vdd vss plate_driver
Xdp4c d4 vdd vss bp4 vref vdd vss plate_driver
Xdp4d d4 vdd vss bp4 vref vdd vss plate_driver
Xdp3a d3 vdd vss bp3 vref vdd vss plate_driver
Xdp3b d3 vdd vss bp3 vref vdd vss plate_driver
Xdp2 d2 vdd vss bp2 vref vdd vss plate_driver
Xdp1 d1 vdd vss bp1 vref vdd vss plate_driver
Xdp0 d0 vdd vss bp0 vref vdd vss plate_driver
Xwp3 tp3 trim3 vss trim_switch
Xwp2 tp2 trim2 vss trim_switch
Xwp1 tp1 trim1 vss trim_switch
Xwp0 tp0 trim0 vss trim_switch

* N SIDE
* Same array held at code 512: bit 9 at VREF, every other plate at VSS.
Xtn9 inn bn9 sample sample_b vdd vss sample_tg
Xtn8 inn bn8 sample sample_b vdd vss sample_tg
Xtn7 inn bn7 sample sample_b vdd vss sample_tg
Xtn6 inn bn6 sample sample_b vdd vss sample_tg
Xtn5 inn bn5 sample sample_b vdd vss sample_tg
Xtns inn sn sample sample_b vdd vss sample_tg
Xdn9a vdd bit9_en bit9_en_b bn9 vref vdd vss plate_driver
Xdn9b vdd bit9_en bit9_en_b bn9 vref vdd vss plate_driver
Xdn9c vdd bit9_en bit9_en_b bn9 vref vdd vss plate_driver
Xdn9d vdd bit9_en bit9_en_b bn9 vref vdd vss plate_driver
Xdn8a vss msb_en msb_en_b bn8 vref vdd vss plate_driver
Xdn8b vss msb_en msb_en_b bn8 vref vdd vss plate_driver
Xdn7 vss msb_en msb_en_b bn7 vref vdd vss plate_driver
Xdn6 vss msb_en msb_en_b bn6 vref vdd vss plate_driver
Xdn5 vss msb_en msb_en_b bn5 vref vdd vss plate_driver
Xdns vss msb_en msb_en_b sn vref vdd vss plate_driver
Xdn4a vss vdd vss bn4 vref vdd vss plate_driver
Xdn4b vss vdd vss bn4 vref vdd vss plate_driver
Xdn4c vss vdd vss bn4 vref vdd vss plate_driver
Xdn4d vss vdd vss bn4 vref vdd vss plate_driver
Xdn3a vss vdd vss bn3 vref vdd vss plate_driver
Xdn3b vss vdd vss bn3 vref vdd vss plate_driver
Xdn2 vss vdd vss bn2 vref vdd vss plate_driver
Xdn1 vss vdd vss bn1 vref vdd vss plate_driver
Xdn0 vss vdd vss bn0 vref vdd vss plate_driver
Xwn3 tn3 trim3 vss trim_switch
Xwn2 tn2 trim2 vss trim_switch
Xwn1 tn1 trim1 vss trim_switch
Xwn0 tn0 trim0 vss trim_switch

* TOP PLATES
Xtop yp xp yn xn inn rst rst_b vdd vss top_plates

* ARRAY
Xarray yp xp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 sp tp3 tp2 tp1 tp0
+ yn xn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 sn tn3 tn2 tn1 tn0 vss cdac_array

* COMPARATOR
Xck comp_clk vss vss vdd vdd comp_clk_buf sky130_fd_sc_hd__buf_4
Xcmp yn yp comp_clk_buf q q_b vdd vss comparator
Xcq q vss vss vdd vdd comp sky130_fd_sc_hd__buf_2
Xcqb q_b vss vss vdd vdd q_b_load sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
Xwires yp xp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 sp tp3 tp2 tp1 tp0
+ yn xn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 sn tn3 tn2 tn1 tn0 vss cdac_wires
* Input and phase routing across the array.
Cwinp inp vss 30f
Cwinn inn vss 40f
Cwrst rst vss 20f
Cwrstb rst_b vss 20f
Cwsample sample vss 15f
Cwsampleb sample_b vss 15f
Cwen msb_en vss 15f
Cwenb msb_en_b vss 15f
Cwen9 bit9_en vss 10f
Cwen9b bit9_en_b vss 10f
.ends sar_analog

* The array's wire loads stand apart so that block benches of the array carry the same ones.
.subckt cdac_wires yp xp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 sp tp3 tp2 tp1 tp0
+ yn xn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 sn tn3 tn2 tn1 tn0 vss
* Only the wiring outside the drawn array stays here; the extracted array carries its own.
* Top plates: from the array's edge to the comparator and top_reset, under the grounded shield.
Cwyp yp vss 20f
Cwyn yn vss 20f
* LSB-array nodes: from the array's edge to the X reset switch.
Cwxp xp vss 5f
Cwxn xn vss 5f
* Bottom plates: from the array's edge to the drivers and switches.
Cwbp9 bp9 vss 5f
Cwbp8 bp8 vss 5f
Cwbp7 bp7 vss 5f
Cwbp6 bp6 vss 5f
Cwbp5 bp5 vss 5f
Cwsp sp vss 5f
Cwbp4 bp4 vss 5f
Cwbp3 bp3 vss 5f
Cwbp2 bp2 vss 5f
Cwbp1 bp1 vss 5f
Cwbp0 bp0 vss 5f
Cwtp3 tp3 vss 3f
Cwtp2 tp2 vss 3f
Cwtp1 tp1 vss 3f
Cwtp0 tp0 vss 3f
Cwbn9 bn9 vss 5f
Cwbn8 bn8 vss 5f
Cwbn7 bn7 vss 5f
Cwbn6 bn6 vss 5f
Cwbn5 bn5 vss 5f
Cwsn sn vss 5f
Cwbn4 bn4 vss 5f
Cwbn3 bn3 vss 5f
Cwbn2 bn2 vss 5f
Cwbn1 bn1 vss 5f
Cwbn0 bn0 vss 5f
Cwtn3 tn3 vss 3f
Cwtn2 tn2 vss 3f
Cwtn1 tn1 vss 3f
Cwtn0 tn0 vss 3f
.ends cdac_wires

* Both top_reset switches and what serves them, so that block benches of the array reset its top
* plates as the converter does.
.subckt top_plates yp xp yn xn inn rst rst_b vdd vss
Xrp yp xp inn rst rst_b vdd vss top_reset
Xrn yn xn inn rst rst_b vdd vss top_reset
.ends top_plates
