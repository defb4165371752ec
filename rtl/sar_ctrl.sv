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

  // STATE
  logic       busy;         // a conversion is running
  logic [3:0] cycle;        // 0 to 12 while busy
  logic       finishing;    // cycle 12 of a running conversion
  logic       drive_late;   // drive, half a cycle later

  // NEXT STATE
  logic       busy_next;
  logic [3:0] cycle_next;
  logic       tracking_next;
  logic [9:0] trial;
  logic [9:0] dac_next;

  always_comb begin
    if (!busy || cycle == LastCycle) begin
      busy_next  = en;
      cycle_next = 4'd0;
    end else begin
      busy_next  = 1'b1;
      cycle_next = cycle + 4'd1;
    end
    tracking_next = !busy_next || cycle_next < FirstTrial;
  end

  // Bit 12 - cycle is under trial in cycles 3 to 12.
  always_comb begin
    for (int i = 0; i < 10; i++)
      trial[i] = busy && cycle == LastCycle - 4'(i);
  end

  always_comb begin
    // The whole code holds for the first cycle of tracking, while top_reset
    // takes X to ground, and the MSB bits hold to the end of tracking, while
    // their drivers let go. The LSB plates return to VSS from r1.
    if (tracking_next && cycle_next == 4'd0)
      dac_next = dac;
    else if (tracking_next)
      dac_next = dac & 10'b11111_00000;
    else if (cycle_next == FirstTrial)
      dac_next = 10'b10_0000_0000;
    else
      dac_next = (dac & ~trial) | (trial & {10{comp}}) | (trial >> 1);
  end

  // SEQUENCER AND SAR REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      cycle     <= 4'd0;
      finishing <= 1'b0;
      dac       <= '0;
    end else begin
      busy      <= busy_next;
      cycle     <= cycle_next;
      finishing <= busy_next && cycle_next == LastCycle;
      dac       <= dac_next;
    end
  end

  // PHASE OUTPUTS
  // Each phase has its own flip-flop so that the analog block sees three
  // independent edges. The synthesis script keeps them from being merged.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track   <= 1'b1;
      top_rst <= 1'b1;
      drive   <= 1'b0;
    end else begin
      track   <= tracking_next;
      top_rst <= tracking_next;
      drive   <= !tracking_next;
    end
  end

  // COMPARATOR CLOCK
  // drive is high in cycles 3 to 12, and drive_late from f3 to f0. The AND
  // needs both, so at f0, where clk falls as drive_late falls, drive is
  // already low and holds the output. At every other edge one input moves
  // alone, or two move the same way (f3, r0), so no runt pulse can form.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      drive_late <= 1'b0;
    else
      drive_late <= drive;
  end

  assign comp_clk = drive & drive_late & ~clk;

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= finishing;
      if (finishing)
        data <= {dac[9:1], comp};
    end
  end

endmodule
