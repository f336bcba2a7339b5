// Reset test of the test logic
`timescale 1ps/1fs

module reset_tb;

  localparam real PERIOD_PS = 2500.0;
  localparam int RESET_CYCLES = 5;
  localparam int RUN_CYCLES = 3000;

  logic ckout, rst_n;
  wire [3:0] dcode;
  wire [4:0] vcode;
  wire sout, sframe, busy, done;
  int unknown, cycles, frame_bits;
  bit done_seen;

  // Hold every input but the clock and the reset
  ulurx_test u_test (
    .ckout      (ckout),
    .rst_n      (rst_n),
    .q1         (1'b0),
    .q2         (1'b1),
    .start      (1'b1),
    .mode       (1'b0),
    .scan_vcode (5'd16),
    .scan_dcode (4'd7),
    .dcode      (dcode),
    .vcode      (vcode),
    .sout       (sout),
    .sframe     (sframe),
    .busy       (busy),
    .done       (done)
  );

  initial begin
    ckout = 1'b0;
    forever #(0.5 * PERIOD_PS) ckout = !ckout;
  end

  // Count unknown output bits at both clock edges after the release
  always @(ckout)
    if (rst_n === 1'b1) begin
      unknown += $countbits({dcode, vcode, sout, sframe, busy, done}, 1'bx, 1'bz);
      if ((^{dcode, vcode, sout, sframe, busy, done}) === 1'bx && unknown < 20)
        $display("reset_tb: unknown output at %.0f ps: dcode %b vcode %b sout %b sframe %b busy %b done %b",
                 $realtime, dcode, vcode, sout, sframe, busy, done);
    end

  always @(negedge ckout)
    if (rst_n === 1'b1) begin
      if (sframe === 1'b1) frame_bits++;
      if (done === 1'b1) done_seen = 1'b1;
    end

  initial begin
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ckout);
    #(0.25 * PERIOD_PS);
    rst_n = 1'b1;
    $display("reset_tb: reset released at %.0f ps", $realtime);
    for (cycles = 0; cycles < RUN_CYCLES; cycles++) begin
      @(posedge ckout);
      if (cycles % 1000 == 999) $display("reset_tb: %0d cycles", cycles + 1);
    end
    $display("reset_tb: %0d frame bits, done %0s", frame_bits, done_seen ? "seen" : "not seen");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
