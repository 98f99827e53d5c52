// laisense model density run

`timescale 1ns / 1ps

module laisense_density;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       bitstream;
  logic [2:0] word;
  logic       ready;

  string parameters;
  real   iin;
  int    cycles;
  int    ones;
  real   charge_start;
  real   density;
  real   corrected;

  laisense_model model (
    .clk      (clk),
    .pd       (pd),
    .bitstream(bitstream),
    .word     (word),
    .ready    (ready)
  );

  always #12.5 clk = ~clk;

  initial begin
    // Read the run's settings
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("iin=%f", iin)) $fatal(1, "no +iin=AMPS");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 4096;
    model.load(parameters);
    model.iin = iin;

    // Release and wait for READY
    repeat (2) @(negedge clk);
    pd = 1'b0;
    wait (ready);
    @(negedge clk);

    // Count ones over the run
    // A one read at a falling edge is integrated on the rising edge after it, and the charge
    // left on Cint between the ends corrects the count.
    ones = 0;
    charge_start = model.charge;
    repeat (cycles) begin
      ones = ones + int'(bitstream);
      @(negedge clk);
    end
    density = real'(ones) / real'(cycles);
    corrected = density + (model.charge - charge_start) / (model.feedback_a() * model.period_s * real'(cycles));
    $display("iin_a = %.6e", iin);
    $display("ones = %0d", ones);
    $display("cycles = %0d", cycles);
    $display("density = %.7f", corrected);
    $finish;
  end

endmodule
