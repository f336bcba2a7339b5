// PRBS7 checker, two bits a cycle
`timescale 1ps/1fs

module prbs7_check #(
  parameter int CHECK_BITS = 256
) (
  input  wire        ckout,
  input  wire        rst_n,
  input  wire        clear,
  input  wire        first,
  input  wire        second,
  output logic       locked,
  output logic       done,
  output logic [8:0] errors
);

  localparam int CHECK_CYCLES = CHECK_BITS / 2;

  logic [6:0] history;
  logic [6:0] received;
  logic [1:0] fill;
  logic [6:0] state;
  logic       expect_first;
  logic       expect_second;
  logic [1:0] mismatches;
  logic [7:0] cycles;

  // x^7 + x^6 + 1, first bit of the pair is the older
  assign received      = {history[4:0], first, second};
  assign expect_first  = state[5] ^ state[6];
  assign expect_second = state[4] ^ state[5];
  assign mismatches    = {1'b0, first ^ expect_first} + {1'b0, second ^ expect_second};

  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      fill    <= '0;
      locked  <= 1'b0;
      state   <= '0;
      cycles  <= '0;
      errors  <= '0;
      done    <= 1'b0;
    end else if (clear) begin
      history <= '0;
      fill    <= '0;
      locked  <= 1'b0;
      state   <= '0;
      cycles  <= '0;
      errors  <= '0;
      done    <= 1'b0;
    end else if (!locked) begin
      // Seed from the received bits, but never from all zeros
      history <= received;
      if (fill != 2'd3)
        fill <= fill + 2'd1;
      else if (received != 7'd0) begin
        locked <= 1'b1;
        state  <= received;
      end
    end else if (!done) begin
      // Run free once locked, so that one flipped bit counts once
      state  <= {state[4:0], expect_first, expect_second};
      errors <= errors + {7'd0, mismatches};
      cycles <= cycles + 8'd1;
      if (cycles == 8'(CHECK_CYCLES - 1))
        done <= 1'b1;
    end

endmodule
