set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_ctrl.sv --top sar_ctrl
yosys hierarchy -check -top sar_ctrl
yosys proc

# track and top_rst are the same function, and opt_merge would fold them into
# one flip-flop. The analog block needs each phase from its own flip-flop.
yosys setattr -set keep 1 w:track w:top_rst %u w:drive %u %ci1 w:* %d

# MAP
yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert

# WRITE
yosys tee -q -o $out/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/sar_ctrl.v
yosys write_json $out/sar_ctrl.json
