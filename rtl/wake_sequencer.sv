`timescale 1ns / 1ps

// The wake-up sequencer starts the analog bias at once (bias_en follows enable and rst_n
// through one gate) and releases the IF clamp (ready) a pin-set number of ref_clk cycles later.
// Every flop runs from a hand-placed latch clock gate opened by the same signal, so asleep only
// the gate's clock pin toggles, and enable low clears every flop at once. The first gated edge
// sets the synchroniser, the following edges count, and the release flop, which is ready
// itself, sets on gated edge max(count, 2) + 1.
module wake_sequencer (
    input  logic       ref_clk,
    input  logic       enable,
    input  logic       rst_n,
    input  logic [3:0] count,
    output logic       bias_en,
    output logic       ready
);

  logic       run;
  logic       gated_clk;
  logic       synced;
  logic [3:0] cycles;
  logic [3:0] target;

  assign run     = enable & rst_n;
  assign bias_en = run;

  // The kit marks its clock gates dont_use, so this one is placed by hand. Nothing may sit on
  // ref_clk ahead of it, or the sleep current grows by that cell's switching.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (ref_clk),
      .GATE(run)
  );

  // Synchroniser
  always_ff @(posedge gated_clk or negedge run)
    if (!run) synced <= 1'b0;
    else synced <= 1'b1;

  // The counter resets to 1 and advances from the second gated edge on, so after edge k it
  // holds k. Counts 0 and 1 run as 2, because a target of 1 would let the release flop take
  // the first gated edge, whose timing against enable only the synchroniser may see.
  assign target = (count < 4'd2) ? 4'd2 : count;

  always_ff @(posedge gated_clk or negedge run)
    if (!run) cycles <= 4'd1;
    else if (synced) cycles <= cycles + 4'd1;

  // Release flop
  always_ff @(posedge gated_clk or negedge run)
    if (!run) ready <= 1'b0;
    else if (cycles == target) ready <= 1'b1;

endmodule
