// Logic bench: tester, macro model and test logic
`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD_PS = 2500.0;
  localparam real BIT_PS = 1250.0;
  localparam real EDGE_PS = 100.0;
  localparam int EDGE_STEPS = 20;
  localparam real START_PS = 20000.0;
  localparam int FRAME_BITS = 62;
  localparam int SCAN_LIMIT = 16;

  // Tester settings
  real phase_ps;
  string pattern;
  bit stuck;
  int scans;
  bit height [0:SCAN_LIMIT-1];
  int code [0:SCAN_LIMIT-1];
  longint max_cycles;
  string text;
  int number;

  // Pins
  logic ckp;
  real din;
  wire [3:0] dcode;
  wire [4:0] vcode;
  wire q1, q2, ckout;
  logic rst_n, start, mode;
  logic [4:0] scan_vcode;
  logic [3:0] scan_dcode;
  wire sout, sframe, busy, done;
  wire q1_test = stuck ? 1'b1 : q1;
  wire q2_test = stuck ? 1'b1 : q2;

  // Levels of the current pattern, volts
  real low_v, high_v;

  int bench_errors;
  int locks;
  int steps;
  longint cycles;
  logic [3:0] dcode_seen;
  bit dcode_known;
  bit [FRAME_BITS-1:0] frame;
  int frame_count;

`ifdef STANDIN
  ulurx_standin u_macro (
`else
  ulurx_model u_macro (
`endif
    .din   (din),
    .ckp   (ckp),
    .dcode (dcode),
    .vcode (vcode),
    .q1    (q1),
    .q2    (q2),
    .ckout (ckout)
  );

  ulurx_test u_test (
    .ckout      (ckout),
    .rst_n      (rst_n),
    .q1         (q1_test),
    .q2         (q2_test),
    .start      (start),
    .mode       (mode),
    .scan_vcode (scan_vcode),
    .scan_dcode (scan_dcode),
    .dcode      (dcode),
    .vcode      (vcode),
    .sout       (sout),
    .sframe     (sframe),
    .busy       (busy),
    .done       (done)
  );

  // Read the settings
  initial begin
    if (!$value$plusargs("phase_ps=%f", phase_ps)) phase_ps = 0.0;
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "prbs";
    stuck = $test$plusargs("stuck");
    if (!$value$plusargs("scans=%d", scans)) scans = 1;
    if (pattern != "prbs" && pattern != "zero") $fatal(1, "logic_tb: unknown pattern %s", pattern);
    if (scans < 1 || scans > SCAN_LIMIT) $fatal(1, "logic_tb: %0d scans", scans);
    if (phase_ps < -BIT_PS || phase_ps > 2.0 * PERIOD_PS) $fatal(1, "logic_tb: phase %f ps", phase_ps);
    max_cycles = 0;
    for (int k = 0; k < scans; k++) begin
      if (!$value$plusargs($sformatf("mode%0d=%%s", k), text)) $fatal(1, "logic_tb: no +mode%0d", k);
      if (text != "w" && text != "h") $fatal(1, "logic_tb: mode %s", text);
      height[k] = text == "h";
      if (!$value$plusargs($sformatf("code%0d=%%d", k), number)) $fatal(1, "logic_tb: no +code%0d", k);
      code[k] = number;
      if (code[k] < 0 || code[k] > (height[k] ? 15 : 31)) $fatal(1, "logic_tb: code %0d", code[k]);
      max_cycles += height[k] ? 20000 : 5000;
    end
    max_cycles += 1000;
    text = stuck ? ", q1 and q2 held high" : "";
    $display("logic_tb: %0d scans, phase %.2f ps, pattern %s%s", scans, phase_ps, pattern, text);
  end

  // Forwarded clock, 400 MHz
  initial begin
    ckp = 1'b0;
    #(START_PS);
    forever begin
      ckp = 1'b1;
      #(0.5 * PERIOD_PS);
      ckp = 1'b0;
      #(0.5 * PERIOD_PS);
    end
  end

  // Bound the run by a count of clock cycles
  always @(posedge ckp) begin
    cycles++;
    if (cycles > max_cycles) begin
      $display("locks = %0d", locks);
      $display("cycles = %0d", cycles);
      $fatal(1, "logic_tb: no result after %0d clock cycles", cycles);
    end
  end

  // Send PRBS7 with linear edges, crossing mid-swing at the data phase
  initial begin : data
    logic [6:0] state;
    logic value, next;
    real from, target;
    state = 7'h5a;
    value = 1'b0;
    din = 0.0;
    low_v = 0.0;
    high_v = 0.4;
    #(START_PS + phase_ps - 0.5 * EDGE_PS + BIT_PS);
    forever begin
      next = state[5] ^ state[6];
      state = {state[5:0], next};
      if (pattern == "zero") next = 1'b0;
      from = value ? high_v : low_v;
      target = next ? high_v : low_v;
      // Mark the start of the edge with a step of a millionth of the swing, because the
      // model interpolates din between its last two changes and would otherwise reach back
      // to the end of the previous edge.
      if (next != value) din = from + (target - from) * 1.0e-6;
      for (int step = 1; step <= EDGE_STEPS; step++) begin
        #(EDGE_PS / EDGE_STEPS);
        din = from + (target - from) * step / EDGE_STEPS;
      end
      value = next;
      #(BIT_PS - EDGE_PS);
    end
  end

  // Check every code step, at every change and every ckout edge
  always @(dcode) step_check("change");
  always @(ckout) step_check("ckout edge");

  task automatic step_check(input string when);
    if (rst_n !== 1'b1) return;
    if ((^dcode) === 1'bx) begin
      $display("error: dcode unknown at %.1f ps (%s)", $realtime, when);
      bench_errors++;
      return;
    end
    if (dcode_known && (int'(dcode) - int'(dcode_seen) > 1 || int'(dcode_seen) - int'(dcode) > 1))
    begin
      $display("error: dcode stepped from %0d to %0d at %.1f ps (%s)", dcode_seen, dcode,
               $realtime, when);
      bench_errors++;
    end
    if (dcode_known && dcode != dcode_seen) steps++;
    dcode_seen = dcode;
    dcode_known = 1'b1;
  endtask

  // Count the checker's locks
  always @(posedge u_test.u_check.locked) locks++;

  // Read the serial frame in the middle of each bit
  always @(negedge ckout)
    if (sframe === 1'b1) begin
      if (frame_count < FRAME_BITS) frame[frame_count] = sout;
      frame_count++;
    end

  task automatic finish();
    $display("steps = %0d", steps);
    $display("locks = %0d", locks);
    $display("cycles = %0d", cycles);
    $display("bench_errors = %0d", bench_errors);
    $finish;
  endtask

  // Run the scans
  initial begin : scan
    string bits;
    rst_n = 1'b0;
    start = 1'b0;
    mode = 1'b0;
    scan_vcode = 5'd16;
    scan_dcode = 4'd0;
    repeat (12) @(posedge ckp);
    rst_n = 1'b1;
    repeat (8) @(posedge ckp);
    for (int k = 0; k < scans; k++) begin
      mode = height[k];
      if (height[k]) scan_dcode = code[k][3:0]; else scan_vcode = code[k][4:0];
      low_v = height[k] ? 0.05625 : 0.0;
      high_v = height[k] ? 0.29375 : 0.4;
      frame = '0;
      frame_count = 0;
      @(posedge ckout);
      start = 1'b1;
      wait (done === 1'b1);
      @(posedge ckout);
      if (frame_count != FRAME_BITS) begin
        $display("error: scan %0d sent %0d frame bits, not %0d", k, frame_count, FRAME_BITS);
        bench_errors++;
      end
      bits = "";
      for (int b = 0; b < FRAME_BITS; b++) bits = {bits, frame[b] ? "1" : "0"};
      $display("scan %0d mode=%s code=%0d dcode=%0d frame=%s", k, height[k] ? "h" : "w", code[k],
               dcode, bits);
      start = 1'b0;
      wait (done === 1'b0);
    end
    finish();
  end

endmodule
