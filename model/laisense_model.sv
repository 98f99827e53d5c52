// laisense channel model

module laisense_model #(
  parameter int WAKE_CYCLES = 3
) (
  input  logic       clk,
  input  logic       pd,
  output logic       bitstream,
  output logic [2:0] word,
  output logic       ready
);

  // Sense current out of the sense device, in A, set by the testbench
  real iin = 0.0;

  // Block figures, read from the parameter file
  real gain, leakage_a, ifloor_a, idac_a, pulse_charge_c, cint_f, period_s;

  // Integrator state: charge on Cint, in C
  real charge = 0.0;
  int  wake_count = 0;

  function automatic real feedback_a();
    return idac_a + pulse_charge_c / period_s;
  endfunction

  function automatic real net_current_a(logic one);
    return gain * iin + leakage_a - ifloor_a - (one ? feedback_a() : 0.0);
  endfunction

  // Read the parameters
  // The file holds "name value" lines, the same file that tools/laisense_model.py reads.
  task automatic load(input string path);
    int    handle;
    int    found;
    string name;
    real   value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "%s: missing", path);
    found = 0;
    while ($fscanf(handle, "%s %f\n", name, value) == 2) begin
      // Icarus cannot take a string as a case expression
      if (name == "gain") gain = value;
      else if (name == "leakage_a") leakage_a = value;
      else if (name == "ifloor_a") ifloor_a = value;
      else if (name == "idac_a") idac_a = value;
      else if (name == "pulse_charge_c") pulse_charge_c = value;
      else if (name == "cint_f") cint_f = value;
      else if (name == "period_s") period_s = value;
      else $fatal(1, "%s: unknown parameter %s", path, name);
      found = found + 1;
    end
    if (!$feof(handle)) $fatal(1, "%s: unreadable line after %0d parameters", path, found);
    $fclose(handle);
    if (found != 7) $fatal(1, "%s: %0d parameters, 7 expected", path, found);
    if (feedback_a() <= 0.0) $fatal(1, "%s: IDAC of %g A cannot balance any input", path, feedback_a());
  endtask

  // Integrate one cycle, then decide
  // The integrator is held in reset for WAKE_CYCLES edges after a release, as the comparator's
  // first decision comes on the fourth edge. bitstream is the retimed BIT that the decimator
  // samples on the next edge, so the IDAC pulse of a one spans the cycle after its decision.
  always @(posedge clk or posedge pd) begin
    if (pd) begin
      charge     <= 0.0;
      wake_count <= 0;
      bitstream  <= 1'b0;
    end else if (wake_count < WAKE_CYCLES) begin
      wake_count <= wake_count + 1;
    end else begin
      charge    <= charge + net_current_a(bitstream) * period_s;
      bitstream <= (charge + net_current_a(bitstream) * period_s) > 0.0;
    end
  end

  // Integrator state, in V
  real state_v;
  assign state_v = charge / cint_f;

  laisense_decimator decimator (
    .clk      (clk),
    .pd       (pd),
    .bitstream(bitstream),
    .word     (word),
    .ready    (ready)
  );

endmodule
