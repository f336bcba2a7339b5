// PRBS7 checker on a stream read from a file
`timescale 1ps/1fs

module prbs7_check_tb;

  localparam real PERIOD_PS = 2500.0;
  localparam int STREAM_LIMIT = 4096;

  logic ckout, rst_n, clear, first, second;
  wire locked, done;
  wire [8:0] errors;
  string path, line;
  int file, count, cycle, lock_cycle, done_cycle, locks;
  bit stream [0:STREAM_LIMIT-1];

  prbs7_check u_check (
    .ckout  (ckout),
    .rst_n  (rst_n),
    .clear  (clear),
    .first  (first),
    .second (second),
    .locked (locked),
    .done   (done),
    .errors (errors)
  );

  initial begin
    ckout = 1'b0;
    forever #(0.5 * PERIOD_PS) ckout = !ckout;
  end

  // Read one bit a character, ignoring anything else
  initial begin
    if (!$value$plusargs("stream=%s", path)) $fatal(1, "prbs7_check_tb: no +stream=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "prbs7_check_tb: cannot open %s", path);
    count = 0;
    while ($fgets(line, file))
      for (int index = 0; index < line.len(); index++)
        if ((line[index] == "0" || line[index] == "1") && count < STREAM_LIMIT) begin
          stream[count] = line[index] == "1";
          count++;
        end
    $fclose(file);
    if (count < 2 || count % 2) $fatal(1, "prbs7_check_tb: %0d bits, not an even count", count);
    $display("prbs7_check_tb: %0d bits from %s", count, path);
  end

  // Feed two bits a cycle, older bit first
  initial begin
    rst_n = 1'b0;
    clear = 1'b0;
    first = 1'b0;
    second = 1'b0;
    lock_cycle = -1;
    done_cycle = -1;
    repeat (3) @(posedge ckout);
    #1 rst_n = 1'b1;
    @(posedge ckout);
    #1 clear = 1'b1;
    @(posedge ckout);
    #1 clear = 1'b0;
    for (cycle = 0; cycle < count / 2; cycle++) begin
      first = stream[2 * cycle];
      second = stream[2 * cycle + 1];
      @(posedge ckout);
      #1;
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (done && done_cycle < 0) done_cycle = cycle;
    end
    $display("locked = %0d", locked);
    $display("lock_cycle = %0d", lock_cycle);
    $display("done_cycle = %0d", done_cycle);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
