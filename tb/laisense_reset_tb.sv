// laisense decimator reset test

`timescale 1ns / 1ps

module laisense_reset_tb;

  localparam real PERIOD_NS   = 25.0;
  localparam real SAMPLE_NS   = 1.0;
  localparam real END_NS      = 3400.0;
  localparam int  RUN_EDGES   = 48;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       pd;

  // Bare decimator, with an input that is unknown while PD is high
  logic       bare_bitstream;
  logic [2:0] bare_word;
  logic       bare_ready;
  logic [7:0] pattern = 8'hb5;

  laisense_decimator decimator (
    .clk      (clk),
    .pd       (pd),
    .bitstream(bare_bitstream),
    .word     (bare_word),
    .ready    (bare_ready)
  );

  // Decimator inside the model
  logic       bitstream;
  logic [2:0] word;
  logic       ready;

  laisense_model model (
    .clk      (clk),
    .pd       (pd),
    .bitstream(bitstream),
    .word     (word),
    .ready    (ready)
  );

  // Clock, stopped low between runs
  always begin
    wait (clock_running === 1'b1);
    #(PERIOD_NS / 2.0) clk = 1'b1;
    #(PERIOD_NS / 2.0) clk = 1'b0;
  end

  // Step the bare input on falling edges
  always @(negedge clk) begin
    if (pd === 1'b0) begin
      pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      bare_bitstream <= pattern[7];
    end
  end

  // Sample every output every nanosecond
  // Samples fall half a nanosecond off the grid, and clock and PD edges on or a quarter
  // off it, so no sample races an edge.
  int samples = 0;
  int unknown_outputs = 0;
  int unknown_registers = 0;
  int reported = 0;

  initial begin
    #(SAMPLE_NS / 2.0);
    while ($realtime < END_NS) begin
      samples = samples + 1;
      // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so
      // the bits are reduced with XOR, which yields x if any of them is x or z.
      if ((^{bare_word, bare_ready, word, ready, bitstream}) === 1'bx) begin
        unknown_outputs = unknown_outputs + 1;
        if (reported < 10) begin
          $display("unknown at %.1f ns (pd %b, clk %b): bare word %b ready %b, model bitstream %b word %b ready %b",
                   $realtime, pd, clk, bare_word, bare_ready, bitstream, word, ready);
        end
        reported = reported + 1;
      end

      // Sample the bare decimator's own registers
      // A register cleared only on a clock edge can stay hidden from the outputs, for example
      // a synchroniser stage, so the registers are counted as well.
      if ((^{decimator.release_sync, decimator.position, decimator.count, decimator.windows}) === 1'bx) begin
        unknown_registers = unknown_registers + 1;
        if (reported < 10) begin
          $display("unknown register at %.1f ns (pd %b): release_sync %b position %b count %b windows %b",
                   $realtime, pd, decimator.release_sync, decimator.position, decimator.count, decimator.windows);
        end
        reported = reported + 1;
      end
      #(SAMPLE_NS);
    end
  end

  string parameters;
  int    edges_seen = 0;

  always @(posedge clk) edges_seen = edges_seen + 1;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "tb/laisense_nominal.par";
    model.load(parameters);
    model.iin = 50.0e-6;

    // Assert PD with the clock stopped
    // The #0 lets every always block reach its event control first, so that the rise of PD
    // from x is seen as an edge.
    bare_bitstream = 1'bx;
    #0 pd = 1'b1;
    $display("PD high at 0 ns, clock stopped, bare input unknown");

    // Release PD before any clock edge
    #200.0;
    bare_bitstream = 1'b0;
    pd = 1'b0;
    $display("PD released at %.1f ns, clock still stopped", $realtime);

    // Start the clock
    #100.25;
    clock_running = 1'b1;
    $display("clock started at %.2f ns", $realtime);
    repeat (RUN_EDGES) @(posedge clk);

    // Power down mid-window, then stop the clock
    #7.0;
    pd = 1'b1;
    bare_bitstream = 1'bx;
    $display("PD high at %.2f ns, clock running", $realtime);
    repeat (2) @(posedge clk);
    clock_running = 1'b0;
    @(negedge clk);
    $display("clock stopped at %.2f ns", $realtime);

    // Release and restart
    #150.0;
    bare_bitstream = 1'b1;
    pd = 1'b0;
    $display("PD released at %.2f ns, clock stopped", $realtime);
    #120.0;
    clock_running = 1'b1;
    $display("clock started at %.2f ns", $realtime);
    repeat (RUN_EDGES) @(posedge clk);
    clock_running = 1'b0;
    $display("clock stopped at %.2f ns after %0d edges in all, ready %b and %b", $realtime, edges_seen, bare_ready, ready);

    // Wait for the last sample
    #(END_NS - $realtime + SAMPLE_NS);
    $display("samples = %0d", samples);
    $display("unknown_registers = %0d", unknown_registers);
    $display("unknown_outputs = %0d", unknown_outputs);

    // Stop on a run that did not reach the registers behind the outputs
    // A run that missed samples or edges, or left READY low, exits with an error instead of a
    // count. An unknown READY is already counted.
    if (samples != int'(END_NS / SAMPLE_NS)) $fatal(1, "%0d samples, %0d planned", samples, int'(END_NS / SAMPLE_NS));
    if (edges_seen != 2 * RUN_EDGES + 2) $fatal(1, "%0d clock edges, %0d planned", edges_seen, 2 * RUN_EDGES + 2);
    if (bare_ready === 1'b0 || ready === 1'b0) $fatal(1, "READY did not rise after the last release");
    if ((unknown_outputs != 0 || unknown_registers != 0) && $test$plusargs("strict")) begin
      $fatal(1, "%0d samples with an unknown output, %0d with an unknown register", unknown_outputs, unknown_registers);
    end
    $finish;
  end

endmodule
