// laisense model envelope run

`timescale 1ns / 1ps

module laisense_envelope;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       bitstream;
  logic [2:0] word;
  logic       ready;

  string parameters;
  string envelope;
  string words;
  int    count;
  int    envelope_file;
  int    words_file;
  int    edge_index = -1;
  int    window_edge = -1;
  int    recorded = 0;
  real   sample;

  laisense_model model (
    .clk      (clk),
    .pd       (pd),
    .bitstream(bitstream),
    .word     (word),
    .ready    (ready)
  );

  always #12.5 clk = ~clk;

  // Read the next sample
  // Sample n is applied before rising edge n (counted from 0), which integrates it.
  task automatic next_sample();
    if ($fscanf(envelope_file, "%f\n", sample) != 1) begin
      $fatal(1, "%s: no sample for edge %0d", envelope, edge_index + 1);
    end
    model.iin = sample;
  endtask

  initial begin
    // Read the run's settings
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("envelope=%s", envelope)) $fatal(1, "no +envelope=FILE");
    if (!$value$plusargs("words=%s", words)) $fatal(1, "no +words=FILE");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=WORDS");
    model.load(parameters);

    // Open the files
    envelope_file = $fopen(envelope, "r");
    if (envelope_file == 0) $fatal(1, "%s: missing", envelope);
    words_file = $fopen(words, "w");
    if (words_file == 0) $fatal(1, "%s: cannot write", words);
    next_sample();

    // Release after two cycles
    repeat (2) @(negedge clk);
    pd = 1'b0;
  end

  // Count edges and mark window ends
  // window_end is read before the edge's own updates, so it marks the edge that loads WORD.
  always @(posedge clk) begin
    edge_index <= edge_index + 1;
    if (model.decimator.window_end && ready) window_edge <= edge_index + 1;
    else window_edge <= -1;
  end

  // Record each word and feed the next sample
  always @(negedge clk) begin
    if (window_edge >= 0) begin
      $fdisplay(words_file, "%0d %0d", window_edge, word);
      recorded = recorded + 1;
      if (recorded % 8192 == 0) $display("envelope: %0d of %0d words", recorded, count);
      if (recorded == count) begin
        $fclose(words_file);
        $fclose(envelope_file);
        $finish;
      end
    end
    next_sample();
  end

endmodule
