`timescale 1ns / 1ps

// Reset test of the wake-up sequencer, counting outputs left unknown while rst_n is asserted
module wake_sequencer_reset_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime SETTLE = 0.01;
  localparam realtime SAMPLE = 2.5;
  localparam realtime WATCHDOG = 1.0e5;
  localparam int REPORTED = 20;

  // One design for each pair of clock and enable state at power-up
  localparam int CLOCK_MODES = 4;
  localparam int ENABLE_MODES = 3;
  localparam int DESIGNS = CLOCK_MODES * ENABLE_MODES;

  string clock_names[CLOCK_MODES] = '{"ref_clk running", "ref_clk held low", "ref_clk held high", "ref_clk unknown"};
  string enable_names[ENABLE_MODES] = '{"enable unknown", "enable low", "enable high"};

  logic [DESIGNS-1:0] ref_clk;
  logic [DESIGNS-1:0] enable;
  logic               rst_n;
  logic [3:0]         count;
  wire  [DESIGNS-1:0] bias_en;
  wire  [DESIGNS-1:0] ready;

  genvar place;
  generate
    for (place = 0; place < DESIGNS; place++) begin : sequencer
      wake_sequencer dut (
          .ref_clk(ref_clk[place]),
          .enable (enable[place]),
          .rst_n  (rst_n),
          .count  (count),
          .bias_en(bias_en[place]),
          .ready  (ready[place])
      );
    end
  endgenerate

  // Clocks
  logic running = 1'b0;
  logic free_clocks = 1'b0;

  always #(PERIOD / 2) running = ~running;

  always @*
    for (int index = 0; index < DESIGNS; index++)
      if (free_clocks || index % CLOCK_MODES == 0) ref_clk[index] = running;
      else if (index % CLOCK_MODES == 1) ref_clk[index] = 1'b0;
      else if (index % CLOCK_MODES == 2) ref_clk[index] = 1'b1;
      else ref_clk[index] = 1'bx;

  // Unknown outputs while rst_n is low
  int    unknowns = 0;
  int    checks = 0;
  string phase = "power-up";

  task automatic check_output(input string name, input logic value, input int index);
    if (value === 1'b0 || value === 1'b1) return;
    unknowns++;
    if (unknowns <= REPORTED)
      $display("%0.3f ns  %s: %s %b with %s and %s at power-up", $realtime, phase, name, value,
               clock_names[index % CLOCK_MODES], enable_names[index / CLOCK_MODES]);
  endtask

  task automatic check();
    if (rst_n !== 1'b0) return;
    checks++;
    for (int index = 0; index < DESIGNS; index++) begin
      check_output("bias_en", bias_en[index], index);
      check_output("ready", ready[index], index);
    end
  endtask

  always @(rst_n, bias_en, ready) begin
    #(SETTLE);
    check();
  end

  // Regular samples, kept off the stimulus times
  initial begin
    #(SETTLE);
    forever #(SAMPLE) check();
  end

  // Stimulus helpers
  task automatic set_enable(input logic value);
    enable = {DESIGNS{value}};
  endtask

  task automatic to_phase(input realtime offset);
    @(posedge running);
    if (offset > 0.0) #(offset);
  endtask

  task automatic wake_then_reset(input realtime offset, input int cycles);
    to_phase(5.0);
    rst_n = 1'b1;
    set_enable(1'b1);
    repeat (cycles) @(posedge running);
    to_phase(offset);
    rst_n = 1'b0;
    repeat (3) @(posedge running);
  endtask

  initial begin
    #(WATCHDOG);
    $display("watchdog: the reset test did not finish within %0.0f ns", WATCHDOG);
    $fatal(1);
  end

  initial begin
    // Power-up, with every flop and input unknown
    enable = 'x;
    rst_n  = 1'bx;
    count  = 4'bx;
    #(7.0);
    for (int index = 0; index < DESIGNS; index++)
      if (index / CLOCK_MODES == 1) enable[index] = 1'b0;
      else if (index / CLOCK_MODES == 2) enable[index] = 1'b1;
    #(23.0) rst_n = 1'b0;

    // Inputs moving while rst_n holds
    #(10.0) phase = "inputs moving in reset";
    #(60.0) set_enable(1'b1);
    #(20.0) count = 4'd5;
    #(20.0) set_enable(1'b0);
    #(30.0) set_enable(1'bx);
    #(30.0) set_enable(1'b0);

    // After activity, rst_n during the count, on a clock edge, and after release
    free_clocks = 1'b1;
    phase = "rst_n during the count";
    wake_then_reset(7.0, 2);
    phase = "rst_n on a clock edge during the count";
    wake_then_reset(0.0, 3);
    phase = "rst_n on the release edge";
    wake_then_reset(0.0, 5);
    phase = "rst_n after release";
    wake_then_reset(13.0, 9);
    phase = "rst_n on a clock edge after release";
    wake_then_reset(0.0, 9);

    phase = "rst_n while asleep";
    to_phase(5.0);
    rst_n = 1'b1;
    set_enable(1'b0);
    repeat (2) @(posedge running);
    to_phase(3.0);
    rst_n = 1'b0;
    repeat (2) @(posedge running);
    #(1.0);

    if (checks == 0) begin
      $display("no check was made with rst_n low");
      unknowns++;
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
