// Reset test of sar_ctrl: unknown outputs after reset, and the reset cases.
`timescale 1ns/1ps

module sar_ctrl_reset_tb;

  localparam real HalfPeriod = 77.0;  // 6.5 MHz
  localparam real Settle     = 70.0;  // check point after each clock edge
  localparam real Setup      = 5.0;   // EN and RST_N to the rising edge of CLK
  localparam real Hold       = 0.1;   // 0 ns, moved off the edge to avoid a race in the RTL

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

  // The clock can be stopped, and it then holds its level.
  logic clock_running = 1'b1;

  always #(HalfPeriod) if (clock_running) clk = !clk;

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

  // CHECKS
  integer failures = 0;
  logic   checking = 1'b0;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 30)
        $display("%t: %s", $realtime, what);
    end
  endtask

  // The three phases must agree at every check point.
  always @(clk) if (checking) #(Settle)
    check(top_rst === track && drive === !track,
          $sformatf("phases split: track %b, top_rst %b, drive %b", track, top_rst, drive));

  // top_reset may open only where the LSB plates were cleared under it at an
  // earlier edge. Otherwise X floats while the LSB plates fall.
  logic       top_rst_before;
  logic [4:0] lsb_before;

  always @(posedge clk) begin
    top_rst_before = top_rst;
    lsb_before = dac[4:0];
    #(Settle);
    if (checking && top_rst_before === 1'b1 && top_rst === 1'b0)
      check(lsb_before === 5'b0 && dac[4:0] === 5'b0,
            $sformatf("top_reset opened as the LSB code went from %b to %b", lsb_before, dac[4:0]));
  end

  // No code may be published between a reset and the next conversion.
  logic published_in_case = 1'b0;

  always @(posedge valid) if (checking) published_in_case = 1'b1;

  task automatic check_hold(input string where);
    check(track === 1'b0 && top_rst === 1'b0 && drive === 1'b1 && dac === 10'b10_0000_0000,
          $sformatf("%s: track %b, top_rst %b, drive %b, dac %b, expected the reset hold",
                    where, track, top_rst, drive, dac));
  endtask

  task automatic check_case(input string where);
    check_hold(where);
    check(!published_in_case && valid === 1'b0 && data === 10'd0,
          $sformatf("%s: published %0d after the reset", where, data));
    published_in_case = 1'b0;
  endtask

  // Inputs change this long after a rising edge unless a case says otherwise.
  localparam real InputDelay  = 40.0;
  localparam real EarlyChange = 2 * HalfPeriod - Setup;
  localparam real LateChange  = Hold;

  task automatic after_rise(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic edges(input integer count);
    repeat (count) @(posedge clk);
    #(InputDelay);
  endtask

  // One conversion of comp's input (600), which leaves code 601 on the plates.
  task automatic convert_once();
    after_rise(InputDelay);
    en = 1'b1;
    edges(1);
    en = 1'b0;
    edges(16);
    check(data === 10'd600 && dac === 10'd601,
          $sformatf("conversion before the case gave %0d and held %b", data, dac));
    published_in_case = 1'b0;
  endtask

  // A 20 ns RST_N pulse that spans no edge, in the given cycle of a conversion
  task automatic pulse_in_cycle(input integer cycle, input integer after);
    after_rise(InputDelay);
    en = 1'b1;
    edges(1);
    en = 1'b0;
    edges(cycle);
    rst_n = 1'b0;
    #(20.0) rst_n = 1'b1;
    edges(after);
    check_case($sformatf("pulse between edges, cycle %0d", cycle));
  endtask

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
    checking = 1'b1;

    // RST_N released after one edge with EN low: the reset still runs its
    // three edges.
    convert_once();
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    edges(5);
    check_case("release after one edge");

    // An RST_N pulse between two edges in the middle of a conversion, and in
    // cycle 12 after the last decision: the conversion stops and nothing is
    // published.
    pulse_in_cycle(6, 16);
    pulse_in_cycle(12, 6);

    // The clock stops in tracking with RST_N low, and RST_N is released before
    // it runs again. Nothing moves without the clock, and the reset runs its
    // three edges once the clock is back.
    convert_once();
    after_rise(InputDelay);
    en = 1'b1;
    edges(1);
    en = 1'b0;
    rst_n = 1'b0;
    edges(1);
    clock_running = 1'b0;
    #(3 * HalfPeriod);
    check(track === 1'b1 && top_rst === 1'b1 && drive === 1'b0,
          "the phases moved with the clock stopped in reset");
    #(5 * 2 * HalfPeriod) rst_n = 1'b1;
    #(2 * HalfPeriod);
    check(track === 1'b1 && top_rst === 1'b1 && drive === 1'b0,
          "the phases moved on the release with the clock stopped");
    clock_running = 1'b1;
    edges(5);
    check_case("clock stopped in reset");

    // The clock stops in the reset hold: both switches stay open.
    rst_n = 1'b0;
    edges(4);
    clock_running = 1'b0;
    #(20 * 2 * HalfPeriod);
    check_hold("clock stopped in the hold");
    rst_n = 1'b1;
    #(2 * HalfPeriod) clock_running = 1'b1;
    edges(3);
    check_case("clock restarted after the hold");

    // EN and RST_N at the ends of their window around the rising edge.
    after_rise(EarlyChange);
    en = 1'b1;
    after_rise(LateChange);
    en = 1'b0;
    edges(8);
    after_rise(EarlyChange);
    rst_n = 1'b0;
    after_rise(LateChange);
    rst_n = 1'b1;
    edges(5);
    check_case("inputs at the ends of their window");
    checking = 1'b0;

    $display("samples = %0d", samples);
    for (int i = 0; i < Outputs; i++)
      if (seen_unknown[i]) $display("unknown: %s", output_name(i));
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
