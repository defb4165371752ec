.subckt sar_analog inp inn vref vdd vss track top_rst drive comp_clk
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim3 trim2 trim1 trim0 comp

* PHASES
* At r0 top_reset closes while every driver still holds the code. The MSB and S drivers let go
* about 30 ns later, once both top plates have reached INN through the 2 kOhm source, and the
* sampling switches close about 2 ns after that. The LSB plates stay at the code until r1,
* by which time top_reset holds X at ground. At r3 top_reset opens first, then the sampling
* switches, and the MSB and S drivers take their plates while the switch gates empty, so no
* plate floats while another moves.
* Every gate input of the chain sits behind 5 kOhm of poly and at least 50 fF. Driven
* by edges of 50 ps, the kit cells here overshot their rails and put up to 2.37 V across their
* devices at 1.98 V, most of it on the internal nodes of dlygate4sd3_1, nand2_2 and buf_8,
* which the chain no longer uses.
Xir1r top_rst rst_in vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xir1c rst_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xir1 rst_in vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_4
Xbr1r rst_b rst_b_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xbr1c rst_b_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xbr1 rst_b_slow vss vss vdd vdd rst sky130_fd_sc_hd__inv_4

* Slow edges: 30 ns at r0 for the top plates, then the rise_delay from the drivers to the
* sampling switches. The r3 edges pass both delay cells within a nanosecond.
Xdt0r track track_in vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdt0c track_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xdt0 track_in vss vss vdd vdd track_b sky130_fd_sc_hd__inv_4
Xdt00r track_b track_b_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdt00c track_b_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xdt00 track_b_slow track_bd vdd vss fall_delay
Xdt01r track_bd track_bd_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdt01c track_bd_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xdt01 track_bd_slow vss vss vdd vdd track_f sky130_fd_sc_hd__inv_4
Xdt02r track_f track_f_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdt02c track_f_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xdt02 track_f_slow track_s vdd vss rise_delay
Xst1r track_s track_s_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xst1c track_s_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xst1 track_s_slow vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_4
Xst2r sample_b sample_b_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xst2c sample_b_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xst2 sample_b_slow vss vss vdd vdd sample sky130_fd_sc_hd__inv_4

* At r3 the drivers follow the sampling switches by two inverters behind 150 fF each, while
* the switch gates are still emptying (0.2 ns at ff, 125 C and 0.3 ns at ss, -40 C, both at
* 1.98 V), so the plates neither float nor are driven through fully closed switches. The
* rise_delay that stood here left the plates floating for 5 ns, and taking the plates before
* the sampling switches opened lifted YP to 2.03 V. A second rise_delay on track, tried for a
* longer gap at r0, closed the sampling switches 5 ns later and left YP 20 mV lower when the
* plates moved to the input.
Xdd0r drive drive_in vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdd0c drive_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xdd0 drive_in drive_f vdd vss fall_delay
Xdd1r drive_f drive_f_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdd1c drive_f_slow vss sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
Xdd1 drive_f_slow vss vss vdd vdd drive_d1 sky130_fd_sc_hd__inv_4
Xdd2r drive_d1 drive_d1_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xdd2c drive_d1_slow vss sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
Xdd2 drive_d1_slow vss vss vdd vdd drive_s sky130_fd_sc_hd__inv_4
Xen1r drive_s drive_s_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xen1c drive_s_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xen1 drive_s_slow vss vss vdd vdd msb_en_early_b sky130_fd_sc_hd__inv_4
Xen2r msb_en_early_b msb_en_early_b_slow vss sky130_fd_pr__res_high_po_0p35 L=4.5 mult=1
Xen2c msb_en_early_b_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xen2 msb_en_early_b_slow vss vss vdd vdd msb_en sky130_fd_sc_hd__inv_4
* The pull-downs take their enable about 0.1 ns after the pull-ups, because the NAND of the
* pull-up side is slower than the NOR of the pull-down side; bit 9 was dragged down with the
* falling plates when they shared one enable. One inverter behind 1 kOhm and 30 fF replaces
* three unloaded inv_4, whose light nodes overshot the rails by 0.1 V at 1.98 V.
Xen3r msb_en msb_en_slow vss sky130_fd_pr__res_high_po_0p35 L=0.9 mult=1
Xen3c msb_en_slow vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
Xen3 msb_en_slow vss vss vdd vdd msb_en_b sky130_fd_sc_hd__inv_4
* 100 fF on rst and sample holds them within the rails while the bootstraps' input stages
* switch and kick back through their gates.
Xbr1l rst vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
Xst2l sample vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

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
