// ULURX production test logic
`timescale 1ps/1fs

module ulurx_test (
  input  wire        ckout,
  input  wire        rst_n,
  input  wire        q1,
  input  wire        q2,
  input  wire        start,
  input  wire        mode,
  input  wire  [4:0] scan_vcode,
  input  wire  [3:0] scan_dcode,
  output logic [3:0] dcode,
  output logic [4:0] vcode,
  output logic       sout,
  output logic       sframe,
  output logic       busy,
  output logic       done
);

  logic q1_fall;
  logic first;
  logic second;
  logic check_clear;
  logic check_locked;
  logic check_done;
  logic [8:0] check_errors;

  // Capture q1 half a period after it was sampled
  always_ff @(negedge ckout or negedge rst_n)
    if (!rst_n)
      q1_fall <= 1'b0;
    else
      q1_fall <= q1;

  // Pair q1 and q2 of the same ck_dl period
  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n) begin
      first  <= 1'b0;
      second <= 1'b0;
    end else begin
      first  <= q1_fall;
      second <= q2;
    end

  prbs7_check u_check (
    .ckout  (ckout),
    .rst_n  (rst_n),
    .clear  (check_clear),
    .first  (first),
    .second (second),
    .locked (check_locked),
    .done   (check_done),
    .errors (check_errors)
  );

  mask_scan u_scan (
    .ckout        (ckout),
    .rst_n        (rst_n),
    .start        (start),
    .mode         (mode),
    .scan_vcode   (scan_vcode),
    .scan_dcode   (scan_dcode),
    .check_locked (check_locked),
    .check_done   (check_done),
    .check_errors (check_errors),
    .check_clear  (check_clear),
    .dcode        (dcode),
    .vcode        (vcode),
    .sout         (sout),
    .sframe       (sframe),
    .busy         (busy),
    .done         (done)
  );

endmodule
