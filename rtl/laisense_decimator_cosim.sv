// laisense decimator, d_cosim top

// Keep exactly one input and one output vector, because vlnggen orders the
// ports by its own rule. d_cosim maps its first node to the most significant
// bit, so the instance lists CKD PD BIT and READY WORD2 WORD1 WORD0.
module laisense_decimator_cosim (
  input  logic [2:0] drive,   // {clk, pd, bitstream}
  output logic [3:0] result   // {ready, word[2:0]}
);

  laisense_decimator #(
    .READY_WINDOWS(4)
  ) decimator (
    .clk       (drive[2]),
    .pd        (drive[1]),
    .bitstream (drive[0]),
    .word      (result[2:0]),
    .ready     (result[3])
  );

endmodule
