// Sequencer, successive-approximation register and output register of the converter.
`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,
    output logic       track,
    output logic       top_rst,
    output logic       drive,
    output logic       comp_clk,
    output logic [9:0] dac,
    output logic [9:0] data,
    output logic       valid
);

  localparam logic [3:0] FirstTrial = 4'd3;
  localparam logic [3:0] LastCycle  = 4'd12;
  localparam logic [9:0] FirstCode  = 10'b10_0000_0000;
  localparam logic [9:0] MsbMask    = 10'b11111_00000;

  // STATE
  logic       busy;           // a conversion is running
  logic [3:0] cycle;          // 0 to 12 while busy
  logic       finishing;      // cycle 12 of a running conversion
  logic       deciding;       // cycles 3 to 12 of a running conversion
  logic       deciding_late;  // deciding, half a cycle later
  logic       reset_pending;  // RST_N low since the last rising edge
  logic       reset_taken;    // RST_N low at the last rising edge
  logic       reset_running;  // a reset has started and not sampled yet
  logic       silent;         // the conversion that ends a reset, which publishes nothing
  logic       reset_request;  // RST_N low, or a pulse since the last edge
  logic       resetting;      // this edge runs a reset step
  logic       tracking;       // top_reset and the sampling switches closed, drivers off
  (* keep *)
  logic       sampling;       // this reset edge samples

  // RESET REQUEST
  // A pulse of RST_N that ends between two edges is kept in reset_pending,
  // and the next edge takes it as a reset. Its set is the only asynchronous
  // one besides the output register, and it reaches the phases and the code
  // through their D inputs alone. Once a reset has started, it runs until
  // it samples whether RST_N is still low or not.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_pending <= 1'b1;
    else
      reset_pending <= 1'b0;
  end

  assign reset_request = !rst_n || (reset_pending && !reset_taken);
  assign resetting     = reset_request || reset_running;
  assign tracking      = top_rst && track && !drive;

  // The request gates the decision in a cell of its own, so that at the first
  // edge of a power-up reset the gate netlist sees it alone and the phases
  // become known.
  assign sampling      = !reset_request && tracking && dac == FirstCode;

  // NEXT STATE
  // Reset is synchronous, so that no plate moves between clock edges. Each
  // reset edge takes the step that the phases and the code still need, so
  // the sequence needs no counter and reaches the hold from any power-up
  // state:
  //   TRACK   as at r0: top_reset closes while the drivers hold the code, and
  //           the drivers then let go and the sampling switches close
  //   CLEAR   as at r1: the code goes to the first trial code, which moves
  //           only the LSB plates, under top_reset
  //   SAMPLE  as at r3, once the request is over: both switches open and the
  //           drivers take the first trial code
  // A silent conversion follows, which decides every bit as r4 to r12 do and
  // publishes nothing, and the plates then hold its code as after any
  // conversion. Holding the first trial instead kept an over-range pair's
  // excursion (YP at -0.68 V or 2.18 V) for as long as the hold lasted.
  // The plates track while the request lasts, so the phases at its first edge
  // follow from RST_N alone and are known in a gate simulation too. Every
  // step moves the plates as a conversion does: a code step under a closed
  // top_reset took YP to -0.49 V through the INN source.
  logic       busy_next;
  logic [3:0] cycle_next;
  logic       tracking_next;
  logic       track_next;
  logic       top_rst_next;
  logic       drive_next;
  logic       running_next;
  logic       silent_next;
  logic [9:0] trial;
  logic [9:0] dac_next;

  always_comb begin
    if (resetting) begin
      busy_next     = 1'b0;
      cycle_next    = 4'd0;
      tracking_next = 1'b1;     // TRACK or CLEAR
      running_next  = 1'b1;
      silent_next   = 1'b1;
      if (sampling) begin
        busy_next     = 1'b1;   // SAMPLE, and the silent conversion from r4
        cycle_next    = FirstTrial;
        tracking_next = 1'b0;
        running_next  = 1'b0;
      end
      track_next    = tracking_next;
      top_rst_next  = tracking_next;
      drive_next    = !tracking_next;
    end else begin
      silent_next = silent;
      if (!busy || cycle == LastCycle) begin
        busy_next   = en;
        cycle_next  = 4'd0;
        silent_next = 1'b0;
      end else begin
        busy_next  = 1'b1;
        cycle_next = cycle + 4'd1;
      end
      tracking_next = busy_next && cycle_next < FirstTrial;
      track_next    = tracking_next;
      top_rst_next  = tracking_next;
      drive_next    = !tracking_next;
      running_next  = 1'b0;
    end
  end

  // Bit 12 - cycle is under trial in cycles 3 to 12.
  always_comb begin
    for (int i = 0; i < 10; i++)
      trial[i] = busy && cycle == LastCycle - 4'(i);
  end

  always_comb begin
    // In reset the code holds until the plates track (TRACK) and then takes
    // the first trial code (CLEAR), which SAMPLE finds there already. It is
    // set without a compare, so that an unknown code in a gate
    // simulation does not stay unknown. In a conversion the whole code holds
    // for the first cycle of tracking, while top_reset takes X to ground, and
    // the MSB bits hold to the end of tracking, while their drivers let go.
    // The LSB plates return to VSS from r1. Outside a conversion and its
    // tracking the code holds.
    if (resetting) begin
      if (tracking)
        dac_next = FirstCode;
      else
        dac_next = dac;
    end else if (tracking_next && !track)
      dac_next = dac;
    else if (tracking_next)
      dac_next = dac & MsbMask;
    else if (track)
      dac_next = FirstCode;
    else if (!busy_next)
      dac_next = dac;
    else
      dac_next = (dac & ~trial) | (trial & {10{comp}}) | (trial >> 1);
  end

  // SEQUENCER AND SAR REGISTER
  always_ff @(posedge clk) begin
    reset_taken   <= !rst_n;
    reset_running <= running_next;
    silent        <= silent_next;
    busy          <= busy_next;
    cycle         <= cycle_next;
    finishing     <= busy_next && cycle_next == LastCycle;
    deciding      <= busy_next && !tracking_next;
    dac           <= dac_next;
  end

  // PHASE OUTPUTS
  // Each phase has its own flip-flop so that the analog block sees three
  // independent edges. The synthesis script keeps them from being merged.
  always_ff @(posedge clk) begin
    track   <= track_next;
    top_rst <= top_rst_next;
    drive   <= drive_next;
  end

  // COMPARATOR CLOCK
  // deciding is high in cycles 3 to 12, and deciding_late from f3 to f0. The
  // AND needs both, so at f0, where clk falls as deciding_late falls,
  // deciding is already low and holds the output. At every other edge one
  // input moves alone, or two move the same way (f3, r0, and the first edge
  // of a reset), so no runt pulse can form.
  always_ff @(negedge clk)
    deciding_late <= deciding;

  assign comp_clk = deciding & deciding_late & ~clk;

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= finishing && !silent && !reset_request;
      if (finishing && !silent && !reset_request)
        data <= {dac[9:1], comp};
    end
  end

endmodule
