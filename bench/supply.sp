supply current of the converter at 500 kS/s, logic as kit transistors
.include "$ROOT/circuit/sar_analog.spice"
.include "$ROOT/build/logic/sar_ctrl.spice"
.param vref=1.5
.param period={1/6.5e6}

* SUPPLIES
* The meters sit after the decoupling, so that each conversion's own charge is read, not the
* decoupling capacitors' slow recharge.
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_bus 1
Csupply vdd_bus 0 100n
Vsupply_meter vdd vdd_bus 0
Vreference vref_source 0 {vref}
Rreference vref_source vref_bus 10
Creference vref_bus 0 100n
Vreference_meter vref vref_bus 0

* INPUTS
* Conversion n starts at r0 = (12.25 + 13 n) periods, after the silent conversion that ends the
* power-up reset and settles the bootstraps. The first three take a code near mid-scale at
* INN = 1.5 V, code 0 at INN = 0.75 V and code 1023 at INN = 0, whose reference charge differs.
Vinp_source inp_source 0 PWL(0 1.38 {25.25*period+2n} 1.38 {25.25*period+3n} 0 {38.25*period+2n} 0 {38.25*period+3n} 0.75)
Rinp_source inp_source inp 1k
Vinn_source inn_source 0 PWL(0 1.5 {25.25*period+2n} 1.5 {25.25*period+3n} 0.75 {38.25*period+2n} 0.75 {38.25*period+3n} 0)
Rinn_source inn_source inn 2k
Vclk_source clk_source 0 PULSE(0 {vdd} {0.25*period} 1n 1n {period/2-1n} {period})
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst_source rst_source 0 PWL(0 {vdd} 5n {vdd} 6n 0 {1.5*period} 0 {1.5*period+1n} {vdd})
Xrst_buffer rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Ven_source en_source 0 {vdd}
Xen_buffer en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vtrim_source trim_source 0 {vdd}
Vtrim_low trim_low 0 0
Xtrim3_buffer trim_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xtrim2_buffer trim_low 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xtrim1_buffer trim_low 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xtrim0_buffer trim_low 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* CONVERTER
* The buffers of the bench draw from the same VDD, so they are counted; they stand in for
* the buffers that an MCU puts in front of the IP.
Xanalog inp inn vref vdd 0 track top_rst drive comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim3 trim2 trim1 trim0 comp sar_analog
Xlogic clk rst_n en comp track top_rst drive comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 sar_ctrl
Cload_data9 data9 0 10f
Cload_data8 data8 0 10f
Cload_data7 data7 0 10f
Cload_data6 data6 0 10f
Cload_data5 data5 0 10f
Cload_data4 data4 0 10f
Cload_data3 data3 0 10f
Cload_data2 data2 0 10f
Cload_data1 data1 0 10f
Cload_data0 data0 0 10f
Cload_valid valid 0 10f

* Device bypass and a 20 ns step ceiling, as in the converter decks other than codes
.options bypass=1 acct
.tran 5n {51.5*period} 0 20n
.meas tran vdd_1 avg i(Vsupply_meter) from={12.25*period} to={25.25*period}
.meas tran vref_1 avg i(Vreference_meter) from={12.25*period} to={25.25*period}
.meas tran valid_1 max v(valid) from={12.25*period} to={25.25*period}
.meas tran current_1_ua param='-(vdd_1+vref_1)*1e6'
.meas tran vdd_2 avg i(Vsupply_meter) from={25.25*period} to={38.25*period}
.meas tran vref_2 avg i(Vreference_meter) from={25.25*period} to={38.25*period}
.meas tran valid_2 max v(valid) from={25.25*period} to={38.25*period}
.meas tran current_2_ua param='-(vdd_2+vref_2)*1e6'
.meas tran vdd_3 avg i(Vsupply_meter) from={38.25*period} to={51.25*period}
.meas tran vref_3 avg i(Vreference_meter) from={38.25*period} to={51.25*period}
.meas tran valid_3 max v(valid) from={38.25*period} to={51.25*period}
.meas tran current_3_ua param='-(vdd_3+vref_3)*1e6'
.meas tran vdd_ua param='-min(min(vdd_1,vdd_2),vdd_3)*1e6'
.meas tran vref_ua param='-min(min(vref_1,vref_2),vref_3)*1e6'
* The worst of the three conversions
.meas tran current_ua param='max(max(current_1_ua,current_2_ua),current_3_ua)'
.end
