// Self-checking testbench of sar_ctrl around a behavioural comparator and CDAC.
`timescale 1ns/1ps

module sar_ctrl_tb;

  localparam real HalfPeriod = 77.0;  // 6.5 MHz
  localparam real Settle     = 40.0;  // check point after each clock edge
  localparam real Decision   = 20.0;  // comparator delay after comp_clk rises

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
  // The comparator output is unknown until the decision has settled, so a
  // sample taken too early shows up as a wrong bit.
  integer input_code = 0;

  always @(posedge comp_clk) begin
    comp = 1'bx;
    #(Decision) comp = input_code >= dac;
  end

  // CHECKS
  integer failures = 0;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 30)
        $display("%t: %s", $realtime, what);
    end
  endtask

  // EDGE COUNTS
  // Edges are counted from r3 of one conversion to r3 of the next, so extra
  // events, zero-delay glitches included, show up in the count.
  integer comp_clk_rises = 0, track_edges = 0, top_rst_edges = 0, drive_edges = 0;
  integer expected_rises = 0, expected_track_edges = 0, expected_top_rst_edges = 0;
  integer expected_drive_edges = 0;

  always @(posedge comp_clk) comp_clk_rises++;
  always @(track) track_edges++;
  always @(top_rst) top_rst_edges++;
  always @(drive) drive_edges++;

  task automatic check_edges();
    check(comp_clk_rises == expected_rises,
          $sformatf("%0d comparator clocks, expected %0d", comp_clk_rises, expected_rises));
    check(track_edges == expected_track_edges && top_rst_edges == expected_top_rst_edges
          && drive_edges == expected_drive_edges,
          $sformatf("phase edges %0d %0d %0d, expected %0d %0d %0d", track_edges, top_rst_edges, drive_edges,
                    expected_track_edges, expected_top_rst_edges, expected_drive_edges));
  endtask

  task automatic clear_edges();
    comp_clk_rises = 0;
    track_edges = 0;
    top_rst_edges = 0;
    drive_edges = 0;
    expected_rises = 0;
    expected_track_edges = 0;
    expected_top_rst_edges = 0;
    expected_drive_edges = 0;
  endtask

  // REFERENCE SEQUENCE
  // Outside a conversion the plates hold ref_held. Each reset edge starts
  // tracking with the code held, or in tracking clears the code to the first
  // trial code, and once RST_N is high samples from tracking on the first
  // trial code and runs a silent conversion of the input, which publishes
  // nothing. The reference starts with top_reset open and an unknown code,
  // as the RTL's unknown start takes it.
  localparam logic [9:0] FirstCode = 10'b10_0000_0000;

  logic   ref_busy = 1'b0;
  integer ref_cycle = 0;
  integer ref_code = 0;
  logic   ref_track = 1'b0;
  logic   ref_top_rst = 1'b0;
  logic   ref_drive = 1'b1;
  logic   ref_running = 1'b0;
  logic   ref_silent = 1'b0;
  logic   ref_known = 1'b0;
  logic   ref_valid = 1'b0;
  logic [9:0] ref_data = '0;
  logic [4:0] ref_msb = '0;
  logic [9:0] ref_held = 'x;
  integer published = 0;
  integer conversions = 0;

  always @(posedge valid) published++;

  integer codes[$];
  integer seed = 20261;

  function automatic logic [9:0] expected_dac(integer cycle, integer code);
    if (!ref_busy || cycle == 0)
      return ref_held;
    if (cycle < 3)
      return {ref_msb, 5'b0};
    return (10'(code) & ~((10'd1 << (13 - cycle)) - 10'd1)) | (10'd1 << (12 - cycle));
  endfunction

  // Step the reference at a rising edge, with en and rst_n as the DUT samples them.
  task automatic reference_edge();
    logic was_track, was_top_rst, was_drive, tracking;
    was_track = ref_track;
    was_top_rst = ref_top_rst;
    was_drive = ref_drive;

    if (!rst_n || ref_running) begin
      if (ref_busy)
        ref_held = expected_dac(ref_cycle, ref_code);
      ref_busy = 1'b0;
      ref_cycle = 0;
      ref_valid = 1'b0;
      ref_running = 1'b1;
      tracking = ref_top_rst && ref_track && !ref_drive;
      if (rst_n && tracking && ref_held === FirstCode) begin
        ref_running = 1'b0;
        ref_track = 1'b0;
        ref_busy = 1'b1;
        ref_cycle = 3;
        ref_silent = 1'b1;
        ref_code = input_code;
      end else begin
        if (tracking) begin
          ref_held = FirstCode;
          ref_known = 1'b1;
        end
        ref_track = 1'b1;
      end
      ref_top_rst = ref_track;
      ref_drive = !ref_track;
    end else begin
      ref_valid = ref_busy && ref_cycle == 12 && !ref_silent;
      if (ref_busy && ref_cycle == 12)
        ref_held = 10'(ref_code) | 10'd1;
      if (ref_valid) begin
        ref_data = 10'(ref_code);
        conversions++;
      end
      if (!ref_busy || ref_cycle == 12) begin
        ref_busy   = en;
        ref_cycle  = 0;
        ref_silent = 1'b0;
        if (en) begin
          ref_code = codes.size() > 0 ? codes.pop_front() : ($random(seed) & 1023);
          input_code = ref_code;
          ref_msb = ref_held[9:5];
        end
      end else begin
        ref_cycle++;
        if (ref_cycle == 3) begin
          check_edges();
          clear_edges();
        end
      end
      ref_track = ref_busy && ref_cycle < 3;
      ref_top_rst = ref_track;
      ref_drive = !ref_track;
    end

    if (ref_track != was_track)
      expected_track_edges++;
    if (ref_top_rst != was_top_rst)
      expected_top_rst_edges++;
    if (ref_drive != was_drive)
      expected_drive_edges++;
    if (ref_busy && ref_cycle >= 3)
      expected_rises++;
  endtask

  task automatic check_outputs(input logic second_half);
    check(valid === ref_valid, $sformatf("valid %b in cycle %0d", valid, ref_cycle));
    check(data === ref_data, $sformatf("data %0d, expected %0d", data, ref_data));
    if (!ref_known)
      return;
    check(track === ref_track, $sformatf("track %b in cycle %0d", track, ref_cycle));
    check(top_rst === ref_top_rst, $sformatf("top_rst %b in cycle %0d", top_rst, ref_cycle));
    check(drive === ref_drive, $sformatf("drive %b in cycle %0d", drive, ref_cycle));
    check(comp_clk === (second_half && ref_busy && ref_cycle >= 3),
          $sformatf("comp_clk %b in half %0d of cycle %0d", comp_clk, second_half, ref_cycle));
    check(dac === expected_dac(ref_cycle, ref_code),
          $sformatf("dac %b in cycle %0d, code %0d", dac, ref_cycle, ref_code));
  endtask

  // CLOCK
  // A tick starts just after the check of the low phase, so that en, which
  // the stimulus changes between ticks, meets the setup time of a gate netlist.
  task automatic tick();
    #(HalfPeriod - Settle);
    reference_edge();
    clk = 1'b1;
    #(Settle) check_outputs(1'b0);
    #(HalfPeriod - Settle) clk = 1'b0;
    #(Settle) check_outputs(1'b1);
  endtask

  task automatic ticks(input integer count);
    repeat (count) tick();
  endtask

  // Reset for a number of clock edges. valid and data clear at once, and
  // nothing else moves before the first edge.
  task automatic reset_pulse(input integer edges);
    #(13.0) rst_n = 1'b0;
    ref_valid = 1'b0;
    ref_data = '0;
    #(5.0) check(data === 0 && valid === 0, "outputs in reset");
    #(HalfPeriod * 2 - 18.0);
    ticks(edges);
    rst_n = 1'b1;
  endtask

  // STIMULUS
  integer expected_published = 0;

  initial begin
    codes = '{0, 1023, 511, 512, 1, 1022, 256, 767, 341, 682};
    repeat (24) codes.push_back($random(seed) & 1023);

    $timeformat(-9, 1, " ns", 12);

    // Reset with en high, RST_N low over the two edges that power-up needs:
    // TRACK, CLEAR, SAMPLE at the third edge, the silent conversion to the
    // twelfth and r0 at the thirteenth, and the first frame must convert the
    // first code. rst_n starts unknown, so that
    // its fall is an event. The code is unknown until the second edge in reset.
    en = 1'b1;
    #(1.0) rst_n = 1'b0;
    #(HalfPeriod * 2 - 1.0);
    ticks(2);
    rst_n = 1'b1;
    ticks(10);
    clear_edges();
    check(valid === 0 && data === 0, "outputs after reset");
    ticks(13 * 34);
    expected_published += 34;

    // EN low at r0: the plates hold until en returns.
    en = 1'b0;
    ticks(13 + 7);
    en = 1'b1;
    ticks(13 * 2);
    expected_published += 2;

    // EN pulse for one edge: one conversion, then the plates hold.
    ticks(12);
    en = 1'b0;
    ticks(1);
    expected_published += 1;
    ticks(5);
    en = 1'b1;
    tick();
    en = 1'b0;
    ticks(30);
    expected_published += 1;

    // EN dropped and raised again inside a conversion.
    en = 1'b1;
    ticks(4);
    en = 1'b0;
    ticks(3);
    en = 1'b1;
    ticks(13 * 2 - 7);
    expected_published += 2;

    // Reset in the middle of a conversion, released after one edge: the
    // reset still runs to its end, and nothing is published.
    ticks(6);
    reset_pulse(1);
    check(valid === 0, "valid after a reset mid-conversion");
    en = 1'b0;
    ticks(20);
    check(conversions == expected_published, "conversion completed across a reset");

    // EN alone, without a completed conversion, never raises valid.
    en = 1'b1;
    ticks(2);
    en = 1'b0;
    ticks(11);
    expected_published += 1;
    en = 1'b1;
    ticks(1);
    reset_pulse(3);
    en = 1'b0;
    ticks(20);

    // Reset in the last cycle of a conversion, held for a long time.
    en = 1'b1;
    ticks(13);
    en = 1'b0;
    reset_pulse(20);
    ticks(5);

    // Reset while idle, then a conversion of a known code from the first frame.
    codes = '{777};
    reset_pulse(4);
    en = 1'b1;
    ticks(10 + 13);
    en = 1'b0;
    ticks(2);
    expected_published += 1;
    check(data === 777, $sformatf("first frame after reset gave %0d", data));

    check_edges();
    check(published == expected_published,
          $sformatf("%0d publications, expected %0d", published, expected_published));
    check(conversions == expected_published,
          $sformatf("reference completed %0d conversions, expected %0d", conversions, expected_published));
    $display("conversions = %0d", published);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2.0e6);
    $display("failures = %0d", failures + 1);
    $fatal(1, "testbench timed out");
  end

endmodule
