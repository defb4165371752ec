sar_ctrl in d_cosim behind the bridges and kit buffers of giasplitsar, one input code

* This deck loads the kit itself and runs in plain ngspice, from a folder that
* holds a link to sar_ctrl.vvp.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuit/giasplitsar.spice

.param vdd=1.8 vref=1.5
.param lsb={vref/1024}
.param code=700
.param period={1/6.5meg}

* STAND-IN ANALOG BLOCK
* An ideal DAC and comparator latched by a kit flip-flop at the rise of
* comp_clk, so that comp holds from just after fk to the next fk. The RC
* rounds the decision before it reaches the flip-flop.
.subckt sar_analog inp inn vref vdd vss track top_rst drive comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim3 trim2 trim1 trim0 comp
Bdac vdac vss V = v(vref, vss) / 1024 * (
+ 512 * (v(dac9, vss) > v(vdd, vss) / 2) + 256 * (v(dac8, vss) > v(vdd, vss) / 2) +
+ 128 * (v(dac7, vss) > v(vdd, vss) / 2) + 64 * (v(dac6, vss) > v(vdd, vss) / 2) +
+ 32 * (v(dac5, vss) > v(vdd, vss) / 2) + 16 * (v(dac4, vss) > v(vdd, vss) / 2) +
+ 8 * (v(dac3, vss) > v(vdd, vss) / 2) + 4 * (v(dac2, vss) > v(vdd, vss) / 2) +
+ 2 * (v(dac1, vss) > v(vdd, vss) / 2) + (v(dac0, vss) > v(vdd, vss) / 2))
Bdecide decision vss V = v(vdd, vss) * (v(inp, inn) + v(vref, vss) / 2 > v(vdac, vss))
Rdecide decision decision_rc 10k
Cdecide decision_rc vss 10f
Xlatch comp_clk decision_rc vss vss vdd vdd comp sky130_fd_sc_hd__dfxtp_1

* PHASE BUFFER LOADS
Ctrack track vss 10f
Ctop_rst top_rst vss 10f
Cdrive drive vss 10f
Cdac9 dac9 vss 10f
Cdac8 dac8 vss 10f
Cdac7 dac7 vss 10f
Cdac6 dac6 vss 10f
Cdac5 dac5 vss 10f
Cdac4 dac4 vss 10f
Cdac3 dac3 vss 10f
Cdac2 dac2 vss 10f
Cdac1 dac1 vss 10f
Cdac0 dac0 vss 10f
.ends sar_analog

* SUPPLIES AND INPUTS
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Cdd vdd 0 100n
Vref vref_source 0 {vref}
Rref vref_source vref 10
Cref vref 0 100n
Vinp inp_source 0 {0.75 + (code - 512 + 0.5) * lsb}
Rinp inp_source inp 1k
Vinn inn_source 0 0.75
Rinn inn_source inn 1k

Vclk clk_source 0 PULSE(0 {vdd} 20n 1n 1n {period / 2 - 1n} {period})
Xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* RST_N low over the first two rising edges of CLK (20 ns and 174 ns), released
* half a cycle after the second: the third edge samples, the silent conversion
* decides at the next nine, and r0 is the thirteenth edge.
Vrst rst_source 0 PWL(0 0 250n 0 251n {vdd})
Xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Ven en_source 0 {vdd}
Xen en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* CONVERTER
Xdut inp inn vref vdd 0 clk rst_n en 0 0 0 0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid giasplitsar
Cdata9 data9 0 10f
Cdata8 data8 0 10f
Cdata7 data7 0 10f
Cdata6 data6 0 10f
Cdata5 data5 0 10f
Cdata4 data4 0 10f
Cdata3 data3 0 10f
Cdata2 data2 0 10f
Cdata1 data1 0 10f
Cdata0 data0 0 10f
Cvalid valid 0 10f

.tran 10n 20u

.control
set num_threads=1
save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xdut.comp_clk)
run

* Data is read when valid falls, one clock after it was loaded.
meas tran first_valid when v(valid)=0.9 rise=1
meas tran ninth_valid when v(valid)=0.9 rise=9
meas tran bit9 find v(data9) when v(valid)=0.9 fall=1
meas tran bit8 find v(data8) when v(valid)=0.9 fall=1
meas tran bit7 find v(data7) when v(valid)=0.9 fall=1
meas tran bit6 find v(data6) when v(valid)=0.9 fall=1
meas tran bit5 find v(data5) when v(valid)=0.9 fall=1
meas tran bit4 find v(data4) when v(valid)=0.9 fall=1
meas tran bit3 find v(data3) when v(valid)=0.9 fall=1
meas tran bit2 find v(data2) when v(valid)=0.9 fall=1
meas tran bit1 find v(data1) when v(valid)=0.9 fall=1
meas tran bit0 find v(data0) when v(valid)=0.9 fall=1
meas tran valid_width trig v(valid) val=0.9 rise=1 targ v(valid) val=0.9 fall=1
meas tran clock_10 when v(xdut.comp_clk)=0.9 rise=10
meas tran clock_11 when v(xdut.comp_clk)=0.9 rise=11

let code_out = 512 * (bit9 gt 0.9) + 256 * (bit8 gt 0.9) + 128 * (bit7 gt 0.9) + 64 * (bit6 gt 0.9)
+ + 32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9)
+ + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let first_valid_us = first_valid * 1e6
let ninth_valid_us = ninth_valid * 1e6
let valid_width_ns = valid_width * 1e9
let clock_10_us = clock_10 * 1e6
let clock_11_us = clock_11 * 1e6
echo "code = $&code_out"
echo "first_valid_us = $&first_valid_us"
echo "ninth_valid_us = $&ninth_valid_us"
echo "valid_width_ns = $&valid_width_ns"
echo "clock_10_us = $&clock_10_us"
echo "clock_11_us = $&clock_11_us"
.endc

.end
