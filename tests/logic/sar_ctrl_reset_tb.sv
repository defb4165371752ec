// Reset test of sar_ctrl: unknown outputs after reset, the reset cases and the start states.
`timescale 1ns/1ps

module sar_ctrl_reset_tb;

  localparam real HalfPeriod = 77.0;  // 6.5 MHz
  localparam real Settle     = 70.0;  // check point after each clock edge
  localparam real Setup      = 5.0;   // EN and RST_N to the rising edge of CLK
  localparam real Hold       = 0.1;   // 0 ns, moved off the edge to avoid a race in the RTL

  localparam logic [9:0] FirstCode = 10'b10_0000_0000;
  localparam logic [9:0] HeldCode  = 10'd601;  // left by a conversion of comp's input (600)
  localparam int SilentEdges = 9;               // r4 to r12 of the silent conversion after SAMPLE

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
  // second clock edge in reset. Sampling starts when reset is first released.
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

  // RESET REQUESTS
  // An edge takes a reset if RST_N is low at it or fell since the last edge.
  // edges_since_request is 0 after such an edge, and a reset sequence samples
  // at the latest two edges after the last one (TRACK, CLEAR, SAMPLE). The
  // silent conversion that follows moves the code as any conversion does.
  logic   fell_since_edge = 1'b0;
  integer edges_since_request = 1000;

  always @(negedge rst_n) fell_since_edge = 1'b1;

  always @(posedge clk) begin
    if (rst_n !== 1'b1 || fell_since_edge)
      edges_since_request = 0;
    else if (edges_since_request < 1000)
      edges_since_request++;
    fell_since_edge = 1'b0;
  end

  // The three phases must agree at every check point.
  always @(clk) if (checking) #(Settle)
    check(top_rst === track && drive === !track,
          $sformatf("phases split: track %b, top_rst %b, drive %b, %0d edges after a reset request",
                    track, top_rst, drive, edges_since_request));

  // top_reset may open at the end of tracking only where the LSB plates were
  // cleared under it at an earlier edge, and at the end of a reset only from
  // the first trial code. Otherwise X floats while plates move. No reset edge
  // may move the code while top_reset was open before it, nor switch a
  // sampling switch or the drivers unless top_reset is closed after it or the
  // edge ends tracking on the first trial code.
  // sampled is set at the SAMPLE edge of a reset, after which the silent
  // conversion moves the code as any conversion does.
  logic       top_rst_before, track_before, drive_before;
  logic [9:0] dac_before;
  logic       sampled = 1'b0;

  always @(posedge clk) begin
    top_rst_before = top_rst;
    track_before = track;
    drive_before = drive;
    dac_before = dac;
    #(Settle);
    if (edges_since_request == 0)
      sampled = 1'b0;
    if (checking && top_rst_before === 1'b1 && top_rst === 1'b0) begin
      if (track_before === 1'b1)
        check(dac_before[4:0] === 5'b0 && dac[4:0] === 5'b0,
              $sformatf("top_reset opened as the LSB code went from %b to %b", dac_before[4:0], dac[4:0]));
      else
        check(dac_before === FirstCode && dac === FirstCode,
              $sformatf("top_reset opened in a reset as the code went from %b to %b", dac_before, dac));
    end
    if (checking && edges_since_request <= 2 && top_rst_before !== 1'b1 && !sampled)
      check(dac === dac_before,
            $sformatf("the code went from %b to %b at a reset edge with top_reset open", dac_before, dac));
    if (checking && edges_since_request <= 2 && (track !== track_before || drive !== drive_before))
      check(top_rst === 1'b1 || (top_rst_before === 1'b1 && track_before === 1'b1 && dac_before === FirstCode),
            $sformatf("track %b to %b, drive %b to %b at a reset edge, and top_reset open after it",
                      track_before, track, drive_before, drive));
    if (edges_since_request <= 2 && top_rst_before === 1'b1 && track_before === 1'b1 && top_rst === 1'b0)
      sampled = 1'b1;
  end

  // No code may be published between a reset and the next conversion.
  logic published_in_case = 1'b0;

  always @(posedge valid) if (checking) published_in_case = 1'b1;

  // The idle hold: both switches open, the drivers on the code of the last
  // conversion, which after a reset is the silent one.
  task automatic check_hold(input string where);
    check(track === 1'b0 && top_rst === 1'b0 && drive === 1'b1 && dac === HeldCode,
          $sformatf("%s: track %b, top_rst %b, drive %b, dac %b, expected the idle hold",
                    where, track, top_rst, drive, dac));
  endtask

  // SAMPLE: both switches open, the drivers on the first trial code.
  task automatic check_sample(input string where);
    check(track === 1'b0 && top_rst === 1'b0 && drive === 1'b1 && dac === FirstCode,
          $sformatf("%s: track %b, top_rst %b, drive %b, dac %b, expected SAMPLE",
                    where, track, top_rst, drive, dac));
  endtask

  // A reset step that tracks: top_reset and the sampling switches closed,
  // the drivers off.
  task automatic check_tracking(input string where, input logic [9:0] code);
    check(track === 1'b1 && top_rst === 1'b1 && drive === 1'b0 && dac === code,
          $sformatf("%s: track %b, top_rst %b, drive %b, dac %b, expected tracking on %b",
                    where, track, top_rst, drive, dac, code));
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

  // START STATES
  // The phase, sequence and code flip-flops have no defined power-up value.
  // One copy of sar_ctrl starts in each combination of track, top_rst, drive,
  // reset_running and reset_taken, with dac on the first trial code, on a
  // code with LSB bits set, or on other MSB bits with the LSB bits clear.
  // The state is forced at time 0 and released before the first edge, and
  // RST_N is low over two edges and released half a cycle after the second.
  // Each copy must track while RST_N is low from the first edge, on the
  // first trial code from the second, sample at the third edge, run the
  // silent conversion of its input (comp low, so code 0) and hold its code
  // from the thirteenth, move no code at a reset edge where top_reset was
  // open, switch track or drive only where top_reset is closed after the
  // edge or tracking ends on the first trial code, open top_reset only from
  // the first trial code, keep the phases together and comp_clk low at
  // every check, which falls in the high half of the clock, and publish
  // nothing. The gate netlist has other flip-flop names and
  // no state that a force can leave behind, so these cases run in the RTL
  // view only.
  localparam int StartEdges = 3 + SilentEdges + 2;
  localparam logic [9:0] StartHeld = 10'd1;   // the silent conversion of a low comp

  function automatic logic [9:0] start_code(int i);
    case (i)
      0: return FirstCode;
      1: return 10'b01_1001_0110;
      default: return 10'b01_1010_0000;
    endcase
  endfunction

`ifdef GATE_VIEW
  localparam int StartStates = 0;
  logic start_states_done = 1'b1;
`else
  localparam int StartStates = 32 * 3;
  logic start_states_done = 1'b0;
  logic [StartStates-1:0] start_state_failed = '0;
  logic start_rst_n;

  initial begin
    #(1.0) start_rst_n = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #(HalfPeriod) start_rst_n = 1'b1;
    repeat (StartEdges - 2) @(posedge clk);
    #(Settle + 1.0) start_states_done = 1'b1;
  end

  for (genvar g = 0; g < StartStates; g++) begin : start_state
    localparam logic [4:0] Bits = 5'(g % 32);
    localparam logic [9:0] Code = start_code(g / 32);

    logic       track, top_rst, drive, comp_clk, valid;
    logic [9:0] dac, data;

    sar_ctrl dut (
        .clk, .rst_n(start_rst_n), .en(1'b0), .comp(1'b0),
        .track, .top_rst, .drive, .comp_clk,
        .dac, .data, .valid
    );

    initial begin
      force dut.track = Bits[4];
      force dut.top_rst = Bits[3];
      force dut.drive = Bits[2];
      force dut.reset_running = Bits[1];
      force dut.reset_taken = Bits[0];
      force dut.dac = Code;
      #(10.0);
      release dut.track;
      release dut.top_rst;
      release dut.drive;
      release dut.reset_running;
      release dut.reset_taken;
      release dut.dac;
    end

    function automatic string name();
      return $sformatf("start state track %b, top_rst %b, drive %b, reset_running %b, reset_taken %b, dac %b",
                       Bits[4], Bits[3], Bits[2], Bits[1], Bits[0], Code);
    endfunction

    task automatic check_start(input logic ok, input string what);
      if (ok !== 1'b1) begin
        if (!start_state_failed[g])
          $display("%t: %s: %s", $realtime, name(), what);
        start_state_failed[g] = 1'b1;
        failures++;
      end
    endtask

    integer     edge_count = 0;
    logic       top_rst_edge, track_edge, drive_edge;
    logic [9:0] dac_edge;

    always @(posedge clk) if (!start_states_done) begin
      top_rst_edge = top_rst;
      track_edge = track;
      drive_edge = drive;
      dac_edge = dac;
      edge_count++;
      #(Settle);
      check_start(valid === 1'b0 && data === 10'd0,
                  $sformatf("valid %b, data %b at edge %0d", valid, data, edge_count));
      if (edge_count <= 3 || edge_count > 3 + SilentEdges)
        check_start(top_rst_edge === 1'b1 || dac === dac_edge,
                    $sformatf("the code went from %b to %b at edge %0d with top_reset open",
                              dac_edge, dac, edge_count));
      check_start((track === track_edge && drive === drive_edge) || top_rst === 1'b1
                  || (top_rst_edge === 1'b1 && track_edge === 1'b1 && dac_edge === FirstCode),
                  $sformatf("track %b to %b, drive %b to %b at edge %0d, and top_reset open after it",
                            track_edge, track, drive_edge, drive, edge_count));
      if (top_rst_edge === 1'b1 && top_rst !== 1'b1)
        check_start(dac_edge === FirstCode,
                    $sformatf("top_reset opened at edge %0d from code %b", edge_count, dac_edge));
      check_start(top_rst === track && drive === !track && comp_clk === 1'b0,
                  $sformatf("track %b, top_rst %b, drive %b, comp_clk %b at edge %0d",
                            track, top_rst, drive, comp_clk, edge_count));
      if (edge_count <= 2)
        check_start(track === 1'b1 && (edge_count == 1 || dac === FirstCode),
                    $sformatf("track %b, dac %b at edge %0d with RST_N low, expected tracking%s",
                              track, dac, edge_count, edge_count == 1 ? "" : " on the first trial code"));
      else if (edge_count == 3)
        check_start(track === 1'b0 && top_rst === 1'b0 && dac === FirstCode,
                    $sformatf("track %b, top_rst %b, dac %b at edge %0d, expected SAMPLE",
                              track, top_rst, dac, edge_count));
      else if (edge_count <= 3 + SilentEdges)
        check_start(track === 1'b0 && top_rst === 1'b0 && dac[12 - edge_count] === 1'b1,
                    $sformatf("track %b, top_rst %b, dac %b at edge %0d, expected the silent conversion",
                              track, top_rst, dac, edge_count));
      else
        check_start(track === 1'b0 && top_rst === 1'b0 && dac === StartHeld,
                    $sformatf("track %b, top_rst %b, dac %b at edge %0d, expected the hold",
                              track, top_rst, dac, edge_count));
    end
  end
`endif

  // STIMULUS
  // rst_n starts unknown, so that its fall is an event.
  initial begin
    #(1.0) rst_n = 1'b0;
    #(5 * 2 * HalfPeriod + 42.0) rst_n = 1'b1;
    #(1.0) sample();
    checking = 1'b1;

    // Idle after reset, then three conversions and idle again.
    #(2 * 2 * HalfPeriod) en = 1'b1;
    #(3 * 13 * 2 * HalfPeriod) en = 1'b0;
    #(20 * 2 * HalfPeriod);

    // Reset again in the middle of a conversion, for two edges, so that the
    // next conversion starts from the idle hold that the reset ends in.
    en = 1'b1;
    #(7 * 2 * HalfPeriod + 9.0) rst_n = 1'b0;
    #(2 * 2 * HalfPeriod) rst_n = 1'b1;
    #(15 * 2 * HalfPeriod);

    // Reset again during a conversion, held for six edges.
    #(10 * 2 * HalfPeriod) rst_n = 1'b0;
    #(6 * 2 * HalfPeriod) rst_n = 1'b1;
    en = 1'b0;
    #(15 * 2 * HalfPeriod);

    // RST_N released after one edge with EN low: the reset still runs its
    // three steps, TRACK with the code held, CLEAR and SAMPLE, and the silent
    // conversion.
    convert_once();
    rst_n = 1'b0;
    edges(1);
    check_tracking("release after one edge, first edge", 10'd601);
    rst_n = 1'b1;
    edges(1);
    check_tracking("release after one edge, second edge", FirstCode);
    edges(1);
    check_sample("release after one edge, third edge");
    edges(SilentEdges + 1);
    check_case("release after one edge");

    // RST_N low over two edges and released half a cycle after the second,
    // with EN high: TRACK, CLEAR and SAMPLE, the silent conversion, and the
    // first r0 at the thirteenth edge.
    convert_once();
    after_rise(HalfPeriod);
    rst_n = 1'b0;
    en = 1'b1;
    edges(1);
    check_tracking("two edges with EN high, first edge", 10'd601);
    edges(1);
    check_tracking("two edges with EN high, second edge", FirstCode);
    #(HalfPeriod - InputDelay) rst_n = 1'b1;
    edges(1);
    check_sample("two edges with EN high, third edge");
    edges(SilentEdges);
    check(valid === 1'b0 && dac === HeldCode,
          $sformatf("two edges with EN high, twelfth edge: valid %b, dac %b after the silent conversion", valid, dac));
    edges(1);
    en = 1'b0;
    check(track === 1'b1 && top_rst === 1'b1 && drive === 1'b0 && dac === HeldCode,
          $sformatf("two edges with EN high, thirteenth edge: track %b, top_rst %b, drive %b, dac %b, expected r0",
                    track, top_rst, drive, dac));
    edges(16);
    check(data === 10'd600, $sformatf("two edges with EN high: the first conversion gave %0d", data));
    published_in_case = 1'b0;
    edges(1);

    // An RST_N pulse between two edges after a conversion, which left code
    // 601: TRACK, CLEAR and SAMPLE, and the silent conversion. A second pulse
    // finds the hold that the silent conversion left, and runs the same steps.
    after_rise(InputDelay);
    rst_n = 1'b0;
    #(20.0) rst_n = 1'b1;
    edges(1);
    check_tracking("pulse after a conversion, first edge", 10'd601);
    edges(1);
    check_tracking("pulse after a conversion, second edge", FirstCode);
    edges(1);
    check_sample("pulse after a conversion, third edge");
    edges(SilentEdges + 1);
    check_case("pulse after a conversion");
    after_rise(InputDelay);
    rst_n = 1'b0;
    #(20.0) rst_n = 1'b1;
    edges(1);
    check_tracking("pulse in the idle hold of a reset, first edge", HeldCode);
    edges(1);
    check_tracking("pulse in the idle hold of a reset, second edge", FirstCode);
    edges(1);
    check_sample("pulse in the idle hold of a reset, third edge");
    edges(SilentEdges + 1);
    check_case("pulse in the idle hold of a reset");

    // An RST_N pulse between two edges in the middle of a conversion, and in
    // cycle 12 after the last decision: the conversion stops and nothing is
    // published.
    pulse_in_cycle(6, 16);
    pulse_in_cycle(12, 16);

    // RST_N falls in tracking, the clock stops after the first reset edge,
    // which clears the code under top_reset, and RST_N is released before the
    // clock runs again. Nothing moves without the clock, and the reset samples
    // once the clock is back.
    convert_once();
    after_rise(InputDelay);
    en = 1'b1;
    edges(1);
    en = 1'b0;
    rst_n = 1'b0;
    edges(1);
    clock_running = 1'b0;
    #(3 * HalfPeriod);
    check_tracking("the clock stopped in reset", FirstCode);
    #(5 * 2 * HalfPeriod) rst_n = 1'b1;
    #(2 * HalfPeriod);
    check_tracking("the release with the clock stopped", FirstCode);
    clock_running = 1'b1;
    edges(1);
    check_sample("the first edge with the clock back");
    edges(SilentEdges + 1);
    check_case("clock stopped in reset");

    // The clock stops in a long reset, with RST_N low: the plates keep
    // tracking on the first trial code. RST_N is released before the clock
    // runs again, and the next edge samples.
    rst_n = 1'b0;
    edges(4);
    clock_running = 1'b0;
    #(20 * 2 * HalfPeriod);
    check_tracking("clock stopped in a long reset", FirstCode);
    rst_n = 1'b1;
    #(2 * HalfPeriod) clock_running = 1'b1;
    edges(1);
    check_sample("first edge after the restart");
    edges(SilentEdges + 1);
    check_case("clock restarted after a long reset");

    // The clock stops in the idle hold: both switches stay open.
    clock_running = 1'b0;
    #(20 * 2 * HalfPeriod);
    check_hold("clock stopped in the idle hold");
    #(2 * HalfPeriod) clock_running = 1'b1;
    edges(3);
    check_case("clock restarted after the idle hold");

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
    edges(2 + SilentEdges + 1);
    check_case("inputs at the ends of their window");
    checking = 1'b0;

    wait (start_states_done);
    $display("samples = %0d", samples);
    for (int i = 0; i < Outputs; i++)
      if (seen_unknown[i]) $display("unknown: %s", output_name(i));
`ifdef GATE_VIEW
    $display("start-state cases: not run in the gates view, they force RTL flip-flops (RTL view only)");
`else
    $display("start_state_cases = %0d, failing = %0d", StartStates, $countones(start_state_failed));
`endif
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
