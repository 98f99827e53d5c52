// laisense decimator testbench

`timescale 1ns / 1ps

module laisense_tb;

  localparam real PERIOD_NS   = 25.0;
  localparam real BOUNDARY_NS = 5.0;
  localparam real GLITCH_NS   = 3.0;

  // Decimator behaviour
  localparam int SYNC_EDGES    = 2;
  localparam int WINDOW_CYCLES = 8;
  localparam int FULL_WORD     = 7;
  localparam int READY_WINDOWS = 4;
  localparam int READY_EDGE    = SYNC_EDGES + READY_WINDOWS * WINDOW_CYCLES;

  localparam int RUN        = 0;
  localparam int POWER_DOWN = 1;
  localparam int GLITCH     = 2;

  localparam int MAX_SEGMENTS   = 64;
  localparam int COVERAGE_ITEMS = 10;
  localparam real MEAN_TOLERANCE = 0.25;

  logic       clk = 1'b0;
  logic       pd;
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

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Scenario table
  int  segment_count = 0;
  int  segment_kind    [MAX_SEGMENTS];
  real segment_iin_ua  [MAX_SEGMENTS];
  int  segment_edges   [MAX_SEGMENTS];
  bit  segment_measure [MAX_SEGMENTS];

  // Check accounting
  int checks = 0;
  int failures = 0;
  int shown = 0;

  // Reference decimator state
  int       edges_since_release = 0;
  int       window_ones = 0;
  int       window_samples = 0;
  int       windows_since_release = 0;
  int       window_ends = 0;
  int       ready_rises = 0;
  bit       window_closed = 0;
  logic [2:0] expected_word = '0;
  logic       expected_ready = 1'b0;

  // Coverage: each word value, then windows of 7 and of 8 ones
  int covered [COVERAGE_ITEMS];

  // Mean word of the current segment
  // The first window end of a segment is left out, because that window straddles the change.
  int  segment = 0;
  int  segment_windows = 0;
  int  segment_word_sum = 0;

  task automatic add_segment(input int kind, input real iin_ua, input int edges, input bit measure);
    if (segment_count == MAX_SEGMENTS) $fatal(1, "scenario longer than %0d segments", MAX_SEGMENTS);
    segment_kind[segment_count]    = kind;
    segment_iin_ua[segment_count]  = iin_ua;
    segment_edges[segment_count]   = edges;
    segment_measure[segment_count] = measure;
    segment_count = segment_count + 1;
  endtask

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (shown < 20) $display("FAIL at %.2f ns: %s", $realtime, what);
      if (shown == 20) $display("further failures are counted, not shown");
      shown = shown + 1;
    end
  endtask

  function automatic real density(input real iin_ua);
    return (model.gain * iin_ua * 1.0e-6 + model.leakage_a - model.ifloor_a) / model.feedback_a();
  endfunction

  // Reference count
  // The decimator sees bitstream as it stood before the edge, so it is read here in the
  // active region, ahead of the model's nonblocking update.
  always @(posedge pd) begin
    edges_since_release   = 0;
    window_ones           = 0;
    window_samples        = 0;
    windows_since_release = 0;
    window_closed         = 0;
    expected_word         = '0;
    expected_ready        = 1'b0;
  end

  always @(posedge clk) begin
    window_closed = 0;
    if (pd === 1'b0) begin
      edges_since_release = edges_since_release + 1;
      if (edges_since_release > SYNC_EDGES) begin
        window_ones    = window_ones + (bitstream === 1'b1 ? 1 : 0);
        window_samples = window_samples + 1;
        if (window_samples == WINDOW_CYCLES) begin
          expected_word = (window_ones > FULL_WORD) ? FULL_WORD : window_ones;
          covered[expected_word] = covered[expected_word] + 1;
          if (window_ones == 7) covered[8] = covered[8] + 1;
          if (window_ones == 8) covered[9] = covered[9] + 1;
          windows_since_release = windows_since_release + 1;
          if (windows_since_release == READY_WINDOWS) expected_ready = 1'b1;
          window_ends    = window_ends + 1;
          window_closed  = 1;
          window_ones    = 0;
          window_samples = 0;
        end
      end
    end
  end

  // Compare outputs half a cycle after each edge
  always @(negedge clk) begin
    if (window_closed) begin
      check(word === expected_word,
            $sformatf("word %b at a window end, expected %0d", word, expected_word));
      if (segment_windows > 0) segment_word_sum = segment_word_sum + word;
      segment_windows = segment_windows + 1;
    end else begin
      check(word === expected_word,
            $sformatf("word %b between window ends, expected %0d held", word, expected_word));
    end
    check(ready === expected_ready,
          $sformatf("ready %b at edge %0d after release, expected %b", ready, edges_since_release, expected_ready));
  end

  // Check when READY rises
  always @(posedge ready) begin
    ready_rises = ready_rises + 1;
    check(pd === 1'b0 && edges_since_release == READY_EDGE,
          $sformatf("ready rose on edge %0d after release, expected edge %0d", edges_since_release, READY_EDGE));
  end

  // Run the scenario
  int  planned_checks;
  int  planned_window_ends;
  int  planned_ready_rises;
  int  stretch_edges;
  int  total_edges;
  int  assertions;
  int  measured;
  int  mean_windows;
  real mean_word;
  real expected_mean;
  string parameters;

  initial begin
    // Read the model's parameters
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "tb/laisense_nominal.par";
    model.load(parameters);
    for (int i = 0; i < COVERAGE_ITEMS; i++) covered[i] = 0;

    // Power up with PD high
    add_segment(POWER_DOWN, 0.0, 4, 0);

    // Run below and at IFLOOR
    // The model's integrator has no rails, so a current below IFLOOR winds it down without
    // limit. PD clears it again before the sweep.
    add_segment(RUN, 0.0, 136, 1);
    add_segment(RUN, 5.0, 136, 1);
    add_segment(POWER_DOWN, 5.0, 2, 0);

    // Sweep the current across the range
    add_segment(RUN, 10.0, 136, 1);
    add_segment(RUN, 30.0, 136, 1);
    add_segment(RUN, 50.0, 136, 1);
    add_segment(RUN, 70.0, 136, 1);
    add_segment(RUN, 90.0, 136, 0);

    // Drive above full scale to saturate
    add_segment(RUN, 110.0, 136, 1);
    add_segment(RUN, 120.0, 136, 1);

    // Power down mid-window after READY
    add_segment(RUN, 50.0, 45, 0);
    add_segment(POWER_DOWN, 50.0, 5, 0);

    // Power down mid-window with three windows done
    add_segment(RUN, 50.0, 30, 0);
    add_segment(POWER_DOWN, 50.0, 3, 0);

    // Wait four whole windows again for READY
    add_segment(RUN, 70.0, 40, 0);

    // Pulse PD for less than a cycle
    add_segment(GLITCH, 70.0, 0, 0);
    add_segment(RUN, 30.0, 50, 0);

    // Saturate straight after a release
    add_segment(POWER_DOWN, 30.0, 1, 0);
    add_segment(RUN, 120.0, 40, 0);

    // Release for a single window
    add_segment(POWER_DOWN, 120.0, 2, 0);
    add_segment(RUN, 0.0, 12, 0);

    // Release once more and run past READY
    add_segment(POWER_DOWN, 0.0, 2, 0);
    add_segment(RUN, 90.0, 42, 0);

    // Work out the plan
    total_edges = 0;
    assertions = 0;
    measured = 0;
    planned_window_ends = 0;
    planned_ready_rises = 0;
    stretch_edges = 0;
    for (int i = 0; i <= segment_count; i++) begin
      if (i == segment_count || segment_kind[i] != RUN) begin
        if (stretch_edges >= SYNC_EDGES) planned_window_ends += (stretch_edges - SYNC_EDGES) / WINDOW_CYCLES;
        if (stretch_edges >= READY_EDGE) planned_ready_rises += 1;
        stretch_edges = 0;
      end
      if (i < segment_count) begin
        if (segment_kind[i] == RUN) stretch_edges += segment_edges[i];
        else assertions += 1;
        total_edges += segment_edges[i];
        measured += segment_measure[i];
      end
    end
    planned_checks = 2 * total_edges + 2 * assertions + planned_ready_rises + measured + COVERAGE_ITEMS;
    $display("plan: %0d segments, %0d cycles, %0d window ends, %0d checks",
             segment_count, total_edges, planned_window_ends, planned_checks);

    // Step through the segments
    // The #0 lets every always block reach its event control before PD first rises. Every
    // later change lands BOUNDARY_NS after a rising edge, well clear of both clock edges.
    #0;
    for (segment = 0; segment < segment_count; segment++) begin
      model.iin = segment_iin_ua[segment] * 1.0e-6;
      segment_windows = 0;
      segment_word_sum = 0;

      if (segment_kind[segment] == RUN) begin
        pd = 1'b0;
        $display("segment %0d: run at %.1f uA for %0d cycles", segment, segment_iin_ua[segment], segment_edges[segment]);
      end else begin
        pd = 1'b1;
        #1.0;
        check(word === 3'd0, $sformatf("word %b not cleared by PD", word));
        check(ready === 1'b0, $sformatf("ready %b not cleared by PD", ready));
        if (segment_kind[segment] == GLITCH) begin
          #(GLITCH_NS - 1.0);
          pd = 1'b0;
          $display("segment %0d: PD pulse of %.1f ns", segment, GLITCH_NS);
        end else begin
          $display("segment %0d: PD for %0d cycles", segment, segment_edges[segment]);
        end
      end

      repeat (segment_edges[segment]) @(posedge clk);
      if (segment_kind[segment] != GLITCH) #(BOUNDARY_NS);

      // Compare the mean word with the model's density
      if (segment_measure[segment]) begin
        mean_windows = segment_windows - 1;
        mean_word = real'(segment_word_sum) / real'(mean_windows);
        expected_mean = WINDOW_CYCLES * density(segment_iin_ua[segment]);
        if (expected_mean < 0.0) expected_mean = 0.0;
        if (expected_mean > FULL_WORD) expected_mean = FULL_WORD;
        $display("  mean word %.3f over %0d windows, density gives %.3f", mean_word, mean_windows, expected_mean);
        check(mean_windows > 0 && mean_word >= expected_mean - MEAN_TOLERANCE && mean_word <= expected_mean + MEAN_TOLERANCE,
              $sformatf("mean word %.3f at %.1f uA, expected %.3f", mean_word, segment_iin_ua[segment], expected_mean));
      end
    end

    // Let the last edge be compared
    @(negedge clk);
    #1.0;

    // Check coverage
    for (int value = 0; value <= FULL_WORD; value++) begin
      check(covered[value] > 0, $sformatf("word %0d never expected", value));
    end
    check(covered[8] > 0, "no window of 7 ones");
    check(covered[9] > 0, "no window of 8 ones");
    $display("windows of 7 ones: %0d, of 8 ones: %0d", covered[8], covered[9]);

    // Count what was not done
    if (window_ends < planned_window_ends) begin
      $display("FAIL: %0d window ends of %0d planned", window_ends, planned_window_ends);
      failures = failures + (planned_window_ends - window_ends);
    end
    if (ready_rises != planned_ready_rises) begin
      $display("FAIL: READY rose %0d times, %0d planned", ready_rises, planned_ready_rises);
      failures = failures + 1;
    end
    if (checks < planned_checks) begin
      $display("FAIL: %0d checks of %0d planned", checks, planned_checks);
      failures = failures + (planned_checks - checks);
    end

    $display("window_ends = %0d", window_ends);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0 && $test$plusargs("strict")) $fatal(1, "%0d failed checks", failures);
    $finish;
  end

endmodule
