.subckt giasplitsar inp inn vref vdd vss clk rst_n en trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* ANALOG
Xanalog inp inn vref vdd vss track top_rst drive comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim3 trim2 trim1 trim0 comp sar_analog

* LOGIC INPUTS
* Each input sees the gate of a kit buffer as its load, and the bridge reads
* the buffer's clean edge. The bridge has one threshold and no band, because
* a level between two thresholds reaches Icarus as x, and 0 -> x -> 1 would
* count as two rising clock edges. buf_1 is the smallest buffer, about the
* load of one flip-flop input.
Xin_clk clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_1
Xin_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
Xin_en en vss vss vdd vdd en_in sky130_fd_sc_hd__buf_1
Xin_comp comp vss vss vdd vdd comp_in sky130_fd_sc_hd__buf_1

Ainput [clk_in rst_n_in en_in comp_in] [clk_d rst_n_d en_d comp_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SAR LOGIC
* The delay stands for the clock-to-output time of a kit flip-flop. sim_args
* names the compiled RTL without a path, because ngspice lowers the case of
* the string, so every run folder holds a link to it.
Alogic [clk_d rst_n_d en_d comp_d]
+ [track_d top_rst_d drive_d comp_clk_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sar_ctrl_rtl
.model sar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["sar_ctrl.vvp"] delay=0.3n

* LOGIC OUTPUTS
Aoutput [track_d top_rst_d drive_d comp_clk_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [track_b top_rst_b drive_b comp_clk_b dac9_b dac8_b dac7_b dac6_b dac5_b dac4_b dac3_b dac2_b dac1_b dac0_b
+ data9_b data8_b data7_b data6_b data5_b data4_b data3_b data2_b data1_b data0_b valid_b] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* Every output is driven by a buf_2, the drive of the flip-flops' output stage.
Xout_track track_b vss vss vdd vdd track sky130_fd_sc_hd__buf_2
Xout_top_rst top_rst_b vss vss vdd vdd top_rst sky130_fd_sc_hd__buf_2
Xout_drive drive_b vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
Xout_comp_clk comp_clk_b vss vss vdd vdd comp_clk sky130_fd_sc_hd__buf_2
Xout_dac9 dac9_b vss vss vdd vdd dac9 sky130_fd_sc_hd__buf_2
Xout_dac8 dac8_b vss vss vdd vdd dac8 sky130_fd_sc_hd__buf_2
Xout_dac7 dac7_b vss vss vdd vdd dac7 sky130_fd_sc_hd__buf_2
Xout_dac6 dac6_b vss vss vdd vdd dac6 sky130_fd_sc_hd__buf_2
Xout_dac5 dac5_b vss vss vdd vdd dac5 sky130_fd_sc_hd__buf_2
Xout_dac4 dac4_b vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
Xout_dac3 dac3_b vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
Xout_dac2 dac2_b vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
Xout_dac1 dac1_b vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
Xout_dac0 dac0_b vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
Xout_data9 data9_b vss vss vdd vdd data9 sky130_fd_sc_hd__buf_2
Xout_data8 data8_b vss vss vdd vdd data8 sky130_fd_sc_hd__buf_2
Xout_data7 data7_b vss vss vdd vdd data7 sky130_fd_sc_hd__buf_2
Xout_data6 data6_b vss vss vdd vdd data6 sky130_fd_sc_hd__buf_2
Xout_data5 data5_b vss vss vdd vdd data5 sky130_fd_sc_hd__buf_2
Xout_data4 data4_b vss vss vdd vdd data4 sky130_fd_sc_hd__buf_2
Xout_data3 data3_b vss vss vdd vdd data3 sky130_fd_sc_hd__buf_2
Xout_data2 data2_b vss vss vdd vdd data2 sky130_fd_sc_hd__buf_2
Xout_data1 data1_b vss vss vdd vdd data1 sky130_fd_sc_hd__buf_2
Xout_data0 data0_b vss vss vdd vdd data0 sky130_fd_sc_hd__buf_2
Xout_valid valid_b vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

.ends giasplitsar
