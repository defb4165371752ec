// Reset test of sar_ctrl: counts outputs that are unknown after reset.
`timescale 1ns/1ps

module sar_ctrl_reset_tb;

  localparam real HalfPeriod = 77.0;  // 6.5 MHz
  localparam real Settle     = 70.0;  // check point after each clock edge

  // DUT
  logic       clk = 1'b0, rst_n, en = 1'b0, comp = 1'b0;
  logic       track, top_rst, drive, comp_clk, valid;
  logic [9:0] dac, data;

  sar_ctrl dut (
      .clk, .rst_n, .en, .comp,
      .track, .top_rst, .drive, .comp_clk,
      .dac, .data, .valid
  );

  // ANALOG SIDE
  always @(posedge comp_clk) #(20.0) comp = 10'd600 >= dac;

  always #(HalfPeriod) clk = !clk;

  // SAMPLING
  localparam int Outputs = 25;
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] seen_unknown = '0;
  integer samples = 0;

  assign outputs = {track, top_rst, drive, comp_clk, dac, data, valid};

  function automatic string output_name(int i);
    if (i == 0) return "valid";
    if (i <= 10) return $sformatf("data[%0d]", i - 1);
    if (i <= 20) return $sformatf("dac[%0d]", i - 11);
    case (i)
      21: return "comp_clk";
      22: return "drive";
      23: return "top_rst";
      default: return "track";
    endcase
  endfunction

  task automatic sample();
    for (int i = 0; i < Outputs; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen_unknown[i] = 1'b1;
    samples++;
  endtask

  // Reset is synchronous, so the phases and the code become known at the
  // third clock edge in reset. Sampling starts when reset is first released.
  logic released = 1'b0;

  always @(posedge rst_n) released = 1'b1;
  always @(clk) if (released) #(Settle) sample();

  // STIMULUS
  // rst_n starts unknown, so that its fall is an event.
  initial begin
    #(1.0) rst_n = 1'b0;
    #(5 * 2 * HalfPeriod + 42.0) rst_n = 1'b1;
    #(1.0) sample();

    // Idle after reset, then three conversions and idle again.
    #(2 * 2 * HalfPeriod) en = 1'b1;
    #(3 * 13 * 2 * HalfPeriod) en = 1'b0;
    #(20 * 2 * HalfPeriod);

    // Reset again in the middle of a conversion, for two edges, so that the
    // next conversion starts from the tracking that reset began.
    en = 1'b1;
    #(7 * 2 * HalfPeriod + 9.0) rst_n = 1'b0;
    #(2 * 2 * HalfPeriod) rst_n = 1'b1;
    #(15 * 2 * HalfPeriod);

    // Reset again during a conversion, held beyond its tracking.
    #(10 * 2 * HalfPeriod) rst_n = 1'b0;
    #(6 * 2 * HalfPeriod) rst_n = 1'b1;
    en = 1'b0;
    #(15 * 2 * HalfPeriod);

    $display("samples = %0d", samples);
    for (int i = 0; i < Outputs; i++)
      if (seen_unknown[i]) $display("unknown: %s", output_name(i));
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
