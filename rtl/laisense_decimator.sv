// laisense decimator

module laisense_decimator #(
  parameter int READY_WINDOWS = 4
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       bitstream,
  output logic [2:0] word,
  output logic       ready
);

  localparam int WINDOWS_WIDTH = (READY_WINDOWS > 1) ? $clog2(READY_WINDOWS) : 1;
  localparam logic [WINDOWS_WIDTH-1:0] LAST_WINDOW = WINDOWS_WIDTH'(READY_WINDOWS - 1);

  logic [1:0]               release_sync;
  logic                     running;
  logic [2:0]               position;
  logic [2:0]               count;
  logic                     window_end;
  logic [WINDOWS_WIDTH-1:0] windows;

  // Reject an empty ready count
  if (READY_WINDOWS < 1) begin : check_ready_windows
    $error("READY_WINDOWS must be at least 1");
  end

  // Synchronise pd release
  // The clock is gated while pd is high, so every register clears asynchronously.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= '0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
    end
  end

  assign running    = release_sync[1];
  assign window_end = running && (position == 3'd7);

  // Count ones in the window
  // The count of the first seven samples fits in 3 bits, and the eighth saturates at 7.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      position <= '0;
      count    <= '0;
      word     <= '0;
    end else if (running) begin
      position <= position + 3'd1;
      if (window_end) begin
        count <= '0;
        word  <= (count == 3'd7) ? 3'd7 : count + {2'b00, bitstream};
      end else begin
        count <= count + {2'b00, bitstream};
      end
    end
  end

  // Raise ready after the last window
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      windows <= '0;
      ready   <= 1'b0;
    end else if (window_end && !ready) begin
      if (windows == LAST_WINDOW) begin
        ready <= 1'b1;
      end else begin
        windows <= windows + 1'b1;
      end
    end
  end

endmodule
