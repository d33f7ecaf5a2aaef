`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer against a behavioural model
module wake_sequencer_tb;

  localparam realtime PERIOD = 20.0;

  // An enable edge this close to a ref_clk rising edge falls in the clock gate's latch setup or
  // hold window (up to 0.3 ns in the slow Liberty corner), where either outcome is legal.
  localparam realtime WINDOW = 0.5;

  // Outputs are compared this long after every change, once the zero-delay events of the time
  // step have settled, because model and design are free to update in either order.
  localparam realtime SETTLE = 0.01;

  localparam realtime WATCHDOG = 2.0e6;
  localparam int REPORTED = 20;

  logic       ref_clk = 1'b0;
  logic       enable;
  logic       rst_n;
  logic [3:0] count;
  wire        bias_en;
  wire        ready;

  wake_sequencer dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // Behavioural model
  wire     model_run = enable & rst_n;
  wire     model_bias = model_run;
  logic    release_early = 1'b0;
  logic    release_late = 1'b0;
  int      edges_early = 0;
  int      edges_late = 0;
  realtime rise_time = 0.0;
  realtime last_edge = -1.0e9;
  int      model_releases = 0;

  function automatic int release_edge();
    return (count < 4'd2 ? 2 : int'(count)) + 1;
  endfunction

  function automatic void model_update();
    release_early = edges_early >= release_edge();
    release_late  = edges_late >= release_edge();
  endfunction

  // Events in one time step may arrive in either order, so the edge and the run handlers each
  // look at the other's time stamp, and together they count the same edges in either order.
  always @(model_run)
    if (model_run === 1'b1) begin
      rise_time   = $realtime;
      edges_late  = 0;
      edges_early = ($realtime - last_edge <= WINDOW) ? 1 : 0;
      model_update();
    end else begin
      edges_early = 0;
      edges_late  = 0;
      model_update();
    end

  always @(posedge ref_clk) begin
    last_edge = $realtime;
    if (model_run === 1'b1) begin
      edges_early++;
      if ($realtime - rise_time > WINDOW) edges_late++;
      model_update();
    end
  end

  always @(posedge release_late) model_releases++;

  // Comparison
  int    failures = 0;
  int    comparisons = 0;
  string scenario = "reset";
  bit    checking = 1'b0;

  task automatic mismatch(input string what);
    failures++;
    if (failures <= REPORTED)
      $display("%0.3f ns  %s: %s (enable %b rst_n %b count %0d bias_en %b ready %b, model edges %0d/%0d)",
               $realtime, scenario, what, enable, rst_n, count, bias_en, ready, edges_early, edges_late);
  endtask

  task automatic compare();
    if (!checking) return;
    comparisons++;
    if (bias_en !== model_bias) mismatch("bias_en differs from enable & rst_n");
    if (ready !== 1'b0 && ready !== 1'b1) mismatch("ready unknown");
    else if (ready && !release_early) mismatch("ready early");
    else if (!ready && release_late) mismatch("ready late");
  endtask

  always @(bias_en, ready, model_bias, release_early, release_late) begin
    #(SETTLE);
    compare();
  end

  always @(negedge ref_clk) compare();

  // Stimulus helpers
  int expected_releases = 0;

  // Waits for a ref_clk rising edge and then for the offset. A negative offset lands that much
  // ahead of the following edge.
  task automatic to_phase(input realtime offset);
    @(posedge ref_clk);
    if (offset > 0.0) #(offset);
    else if (offset < 0.0) #(PERIOD + offset);
  endtask

  task automatic edges(input int number);
    repeat (number) @(posedge ref_clk);
  endtask

  task automatic sleep_at(input realtime offset);
    to_phase(offset);
    enable = 1'b0;
    edges(2);
  endtask

  // Full wake-up with enable rising at the given phase, held until a few edges past release
  task automatic wake(input logic [3:0] cycles, input realtime offset);
    count = cycles;
    to_phase(offset);
    enable = 1'b1;
    expected_releases++;
    edges(release_edge() + 3);
    sleep_at(7.0);
  endtask

  // Enable rising in the same time step as the clock edge, scheduled from a timer so that the
  // simulator orders it against ref_clk on its own
  task automatic wake_on_edge(input logic [3:0] cycles);
    count = cycles;
    @(posedge ref_clk);
    #(PERIOD) enable = 1'b1;
    expected_releases++;
    edges(release_edge() + 3);
    sleep_at(7.0);
  endtask

  realtime phases[] = '{-10.0, -5.0, -1.0, -0.6, -0.3, -0.05, 0.0, 0.05, 0.3, 0.6, 1.0, 5.0, 9.95, 10.0, 15.0};
  logic [3:0] phase_counts[] = '{4'd0, 4'd1, 4'd2, 4'd3, 4'd5, 4'd15};
  realtime pulse_widths[] = '{0.2, 1.0, 7.0, 13.0, 19.0};
  realtime pulse_starts[] = '{-3.0, -0.1, 0.0, 2.0, 9.0, 12.0};

  initial begin
    #(WATCHDOG);
    $display("watchdog: the testbench did not finish within %0.0f ns", WATCHDOG);
    $fatal(1);
  end

  // Inputs start unknown, as at power-up, and rst_n then clears the design. Driving them from
  // time zero would leave the RTL's flops unknown, because a clear at time zero is no edge.
  initial begin
    #(1.0);
    enable = 1'b0;
    rst_n  = 1'b0;
    count  = 4'd0;
    #(SETTLE) checking = 1'b1;
    compare();
    edges(2);
    rst_n = 1'b1;
    edges(2);

    // Every count
    for (int value = 0; value < 16; value++) begin
      scenario = $sformatf("count %0d", value);
      wake(value[3:0], 13.0);
    end

    // Enable at several phases of ref_clk, including the latch window
    foreach (phase_counts[i])
      foreach (phases[j]) begin
        scenario = $sformatf("count %0d, enable %0.2f ns from the edge", phase_counts[i], phases[j]);
        wake(phase_counts[i], phases[j]);
      end

    foreach (phase_counts[i]) begin
      scenario = $sformatf("count %0d, enable on the edge by timer", phase_counts[i]);
      wake_on_edge(phase_counts[i]);
    end

    // Short enable low pulse while awake, after release and during the count
    foreach (pulse_widths[i])
      foreach (pulse_starts[j]) begin
        scenario = $sformatf("pulse %0.1f ns at %0.1f ns after release", pulse_widths[i], pulse_starts[j]);
        count = 4'd5;
        to_phase(13.0);
        enable = 1'b1;
        expected_releases++;
        edges(release_edge() + 2);
        to_phase(pulse_starts[j]);
        enable = 1'b0;
        #(pulse_widths[i]) enable = 1'b1;
        expected_releases++;
        edges(release_edge() + 3);
        sleep_at(7.0);

        scenario = $sformatf("pulse %0.1f ns at %0.1f ns during the count", pulse_widths[i], pulse_starts[j]);
        to_phase(13.0);
        enable = 1'b1;
        edges(3);
        to_phase(pulse_starts[j]);
        enable = 1'b0;
        #(pulse_widths[i]) enable = 1'b1;
        expected_releases++;
        edges(release_edge() + 3);
        sleep_at(7.0);
      end

    // Enable falling during the count
    foreach (phase_counts[i]) begin
      count = phase_counts[i];
      for (int seen = 0; seen < release_edge(); seen++) begin
        scenario = $sformatf("count %0d, enable falls after %0d edges", count, seen);
        to_phase(13.0);
        enable = 1'b1;
        edges(seen);
        #(3.0) enable = 1'b0;
        edges(release_edge() + 3);
      end
    end

    // rst_n asserted while awake
    foreach (phase_counts[i])
      foreach (pulse_starts[j]) begin
        count = phase_counts[i];
        scenario = $sformatf("count %0d, rst_n low %0.1f ns from the edge during the count", count, pulse_starts[j]);
        to_phase(13.0);
        enable = 1'b1;
        edges(1);
        to_phase(pulse_starts[j]);
        rst_n = 1'b0;
        edges(release_edge() + 2);
        scenario = $sformatf("count %0d, rst_n released", count);
        to_phase(5.0);
        rst_n = 1'b1;
        expected_releases++;
        edges(release_edge() + 3);

        scenario = $sformatf("count %0d, rst_n pulse %0.1f ns from the edge after release", count, pulse_starts[j]);
        to_phase(pulse_starts[j]);
        rst_n = 1'b0;
        #(7.0) rst_n = 1'b1;
        expected_releases++;
        edges(release_edge() + 3);
        sleep_at(7.0);
      end

    // The model itself must have released in every wake-up that was meant to
    edges(2);
    if (model_releases != expected_releases) begin
      $display("model released %0d times where the stimulus expects %0d", model_releases, expected_releases);
      failures++;
    end
    if (comparisons == 0) begin
      $display("no comparison was made");
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
