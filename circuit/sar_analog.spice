.subckt sar_analog inp inn vref vdd vss track top_rst drive comp_clk
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim3 trim2 trim1 trim0 comp

* PHASES
* At r0 top_reset closes while every driver still holds the code. The MSB and S drivers let go
* about 30 ns later, once both top plates have reached INN through the 2 kOhm source, and the
* sampling switches close 5 ns after that. The LSB plates stay at the code until r1,
* by which time top_reset holds X at ground. At r3 top_reset opens first, then the sampling
* switches, and every MSB and S driver takes its plate at once 5 ns later, so no plate floats
* while another moves.
* buf_8 and inv_8 for about 0.5 pF of switch gates
Xbr0 top_rst vss vss vdd vdd rst_a sky130_fd_sc_hd__buf_2
Xbr1 rst_a vss vss vdd vdd rst sky130_fd_sc_hd__buf_8
Xir1 rst_a vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_8

* Slow edges: 30 ns at r0 for the top plates, 5 ns at both edges between the sampling switches
* and the drivers, while the bootstrapped gates empty
Xdd0 drive drive_f vdd vss fall_delay
Xdd00 drive_f drive_s vdd vss rise_delay
Xdt0 track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_4
Xdt00 track_b track_bd vdd vss fall_delay
Xdt01 track_bd vss vss vdd vdd track_f sky130_fd_sc_hd__inv_4
Xdt02 track_f track_s vdd vss rise_delay
Xdt1 track_s vss vss vdd vdd track_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xdt2 track_d1 vss vss vdd vdd track_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xdt3 track_d2 vss vss vdd vdd track_d3 sky130_fd_sc_hd__dlygate4sd3_1
Xdt4 track_d3 vss vss vdd vdd track_d4 sky130_fd_sc_hd__dlygate4sd3_1
Xst1 track_d2 track_d4 vss vss vdd vdd sample_b sky130_fd_sc_hd__nand2_2
Xst2 sample_b vss vss vdd vdd sample sky130_fd_sc_hd__inv_4

Xdd1 drive_s vss vss vdd vdd drive_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xdd2 drive_d1 vss vss vdd vdd drive_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xdd3 drive_d2 vss vss vdd vdd drive_d3 sky130_fd_sc_hd__dlygate4sd3_1
Xdd4 drive_d3 vss vss vdd vdd drive_d4 sky130_fd_sc_hd__dlygate4sd3_1
Xen1 drive_d2 drive_d4 vss vss vdd vdd msb_en_early_b sky130_fd_sc_hd__nand2_2
Xen2 msb_en_early_b vss vss vdd vdd msb_en sky130_fd_sc_hd__inv_4
* The pull-downs take their enable three gates after the pull-ups, because the NAND of the
* pull-up side is slower than the NOR of the pull-down side; bit 9 was dragged down with the
* falling plates when they shared one enable.
Xen3 msb_en vss vss vdd vdd msb_en_d1 sky130_fd_sc_hd__inv_4
Xen4 msb_en_d1 vss vss vdd vdd msb_en_d2 sky130_fd_sc_hd__inv_4
Xen5 msb_en_d2 vss vss vdd vdd msb_en_b sky130_fd_sc_hd__inv_4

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

* SAMPLING PMOS GATES
* The complement of sample on VREF for the PMOS halves of both banks.
Xphase sample gate_bp gate_bn vref vss switch_phase
Cwgatebp gate_bp vss 10f
Cwgatebn gate_bn vss 10f

* P SIDE
* Drivers are repeated in proportion to their plates (four on 16 units, two on 8), so the big
* groups settle with one time constant and a plate that holds is not dragged by its neighbours.
* One sampling switch a capacitor unit, sixteen on the 16-unit group, behind one bootstrap.
Xrp inp inp_s vss sample_resistor
Xbp inp_s gate_p sample vdd vss bootstrap
Xtbp9_0 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_1 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_2 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_3 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_4 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_5 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_6 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_7 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_8 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_9 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_10 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_11 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_12 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_13 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_14 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp9_15 inp_s bp9 gate_p gate_bp vss vdd sample_switch
Xtbp8_0 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_1 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_2 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_3 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_4 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_5 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_6 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp8_7 inp_s bp8 gate_p gate_bp vss vdd sample_switch
Xtbp7_0 inp_s bp7 gate_p gate_bp vss vdd sample_switch
Xtbp7_1 inp_s bp7 gate_p gate_bp vss vdd sample_switch
Xtbp7_2 inp_s bp7 gate_p gate_bp vss vdd sample_switch
Xtbp7_3 inp_s bp7 gate_p gate_bp vss vdd sample_switch
Xtbp6_0 inp_s bp6 gate_p gate_bp vss vdd sample_switch
Xtbp6_1 inp_s bp6 gate_p gate_bp vss vdd sample_switch
Xtbp5_0 inp_s bp5 gate_p gate_bp vss vdd sample_switch
Xtsp_0 inp_s sp gate_p gate_bp vss vdd sample_switch
Xdp9a d9 msb_en msb_en_b bp9 vref vdd vss plate_driver
Xdp9b d9 msb_en msb_en_b bp9 vref vdd vss plate_driver
Xdp9c d9 msb_en msb_en_b bp9 vref vdd vss plate_driver
Xdp9d d9 msb_en msb_en_b bp9 vref vdd vss plate_driver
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

* N SIDE
* Same array held at code 512: bit 9 at VREF, every other plate at VSS.
Xrn inn inn_s vss sample_resistor
Xbn inn_s gate_n sample vdd vss bootstrap
Xtbn9_0 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_1 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_2 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_3 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_4 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_5 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_6 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_7 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_8 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_9 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_10 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_11 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_12 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_13 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_14 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn9_15 inn_s bn9 gate_n gate_bn vss vdd sample_switch
Xtbn8_0 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_1 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_2 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_3 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_4 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_5 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_6 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn8_7 inn_s bn8 gate_n gate_bn vss vdd sample_switch
Xtbn7_0 inn_s bn7 gate_n gate_bn vss vdd sample_switch
Xtbn7_1 inn_s bn7 gate_n gate_bn vss vdd sample_switch
Xtbn7_2 inn_s bn7 gate_n gate_bn vss vdd sample_switch
Xtbn7_3 inn_s bn7 gate_n gate_bn vss vdd sample_switch
Xtbn6_0 inn_s bn6 gate_n gate_bn vss vdd sample_switch
Xtbn6_1 inn_s bn6 gate_n gate_bn vss vdd sample_switch
Xtbn5_0 inn_s bn5 gate_n gate_bn vss vdd sample_switch
Xtsn_0 inn_s sn gate_n gate_bn vss vdd sample_switch
Xdn9a vdd msb_en msb_en_b bn9 vref vdd vss plate_driver
Xdn9b vdd msb_en msb_en_b bn9 vref vdd vss plate_driver
Xdn9c vdd msb_en msb_en_b bn9 vref vdd vss plate_driver
Xdn9d vdd msb_en msb_en_b bn9 vref vdd vss plate_driver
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

* TRIM BANKS
Xtrim tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trim3 trim2 trim1 trim0 vss trim_bank

* TOP PLATES
Xtop yp xp yn xn inn rst rst_b vdd vss top_plates

* ARRAY
Xarray yp xp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 sp tp3 tp2 tp1 tp0
+ yn xn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 sn tn3 tn2 tn1 tn0 vss cdac_array

* COMPARATOR
Xck comp_clk vss vss vdd vdd comp_clk_buf sky130_fd_sc_hd__buf_4
Xcmp yn yp comp_clk_buf q q_b vdd vref vss comparator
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
Cwgatep gate_p vss 10f
Cwgaten gate_n vss 10f
Cwen msb_en vss 15f
Cwenb msb_en_b vss 15f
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

* Both top_reset switches and the bootstrap that serves them, so that block benches of the array
* reset its top plates as the converter does.
.subckt top_plates yp xp yn xn inn rst rst_b vdd vss
Xboot inn top_gate rst vdd vss bootstrap
Xrp yp xp inn top_gate rst rst_b vdd vss top_reset
Xrn yn xn inn top_gate rst rst_b vdd vss top_reset
.ends top_plates

* The trim switches of both sides, which the block benches of the array share with the converter.
.subckt trim_bank tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trim3 trim2 trim1 trim0 vss
Xwp3 tp3 trim3 vss trim_switch
Xwp2 tp2 trim2 vss trim_switch
Xwp1 tp1 trim1 vss trim_switch
Xwp0 tp0 trim0 vss trim_switch
Xwn3 tn3 trim3 vss trim_switch
Xwn2 tn2 trim2 vss trim_switch
Xwn1 tn1 trim1 vss trim_switch
Xwn0 tn0 trim0 vss trim_switch
.ends trim_bank
