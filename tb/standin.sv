// Behavioural stand-in for the macro model
`timescale 1ps/1fs

module ulurx_standin (
  input  real       din,
  input  wire       ckp,
  input  wire [3:0] dcode,
  input  wire [4:0] vcode,
  output logic      q1,
  output logic      q2,
  output logic      ckout
);

  // A crossing within half of +aperture_ps of the flip point gives a pseudo-random bit
  localparam real FLIP_PS = 15.0;
  localparam real DECIDE_PS = 150.0;
  localparam real C2Q_PS = 400.0;

  real delay_ps [0:15];
  real vref_mv [0:31];
  real skew_ps, rise_ps, fall_ps, aperture_ps;
  real offset_mv [1:2];
  string tables;
  int file, code, count, tick [1:2], due [1:2];
  real value;
  string name, line;
  logic [3:0] launched, selected, active;
  logic [15:0] noise;
  real crossed_before [1:2], crossed_last [1:2];
  logic level [1:2];

  // Read the delay, vref and timing tables
  initial begin
    if (!$value$plusargs("tables=%s", tables))
      $fatal(1, "standin: no +tables=DIR");
    if (!$value$plusargs("offset1_mv=%f", value)) value = 0.0;
    offset_mv[1] = value;
    if (!$value$plusargs("offset2_mv=%f", value)) value = 0.0;
    offset_mv[2] = value;
    if (!$value$plusargs("aperture_ps=%f", aperture_ps)) aperture_ps = 0.0;
    read_pairs({tables, "/delay.tab"}, 16, 1);
    read_pairs({tables, "/vref.tab"}, 32, 0);
    file = $fopen({tables, "/timing.tab"}, "r");
    if (file == 0) $fatal(1, "standin: cannot open %s/timing.tab", tables);
    count = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "standin: bad row in timing.tab: %s", line);
      if (name == "skew_ps") skew_ps = value;
      if (name == "ckout_rise_ps") rise_ps = value;
      if (name == "ckout_fall_ps") fall_ps = value;
      count++;
    end
    $fclose(file);
    if (count < 4) $fatal(1, "standin: timing.tab has %0d rows", count);
  end

  task automatic read_pairs(input string path, input int rows, input bit delays);
    int handle, found, index;
    real number;
    string line;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "standin: cannot open %s", path);
    found = 0;
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %f", index, number) != 2 || index < 0 || index >= rows)
        $fatal(1, "standin: bad row in %s: %s", path, line);
      if (delays) delay_ps[index] = number; else vref_mv[index] = number;
      found++;
    end
    $fclose(handle);
    if (found != rows) $fatal(1, "standin: %s has %0d rows, not %0d", path, found, rows);
  endtask

  initial begin
    q1 = 1'b0;
    q2 = 1'b0;
    ckout = 1'b0;
    noise = 16'hace1;
    launched = 4'd0;
    selected = 4'd0;
    active = 4'd0;
    tick[1] = 0;
    tick[2] = 0;
    for (int k = 1; k <= 2; k++) begin
      crossed_before[k] = -1.0e9;
      crossed_last[k] = -1.0e9;
      level[k] = 1'b0;
    end
  end

  // Take a new code two cycles after its launch
  always @(posedge ckout) launched <= dcode;
  always @(negedge ckout) begin
    active <= selected;
    selected <= launched;
  end

  // Record din crossing vref plus each offset
  always @(din or vcode)
    for (int k = 1; k <= 2; k++)
      if ((din > vref_mv[vcode] * 1.0e-3 + offset_mv[k] * 1.0e-3) != level[k]) begin
        level[k] = !level[k];
        crossed_before[k] = crossed_last[k];
        crossed_last[k] = $realtime;
      end

  // Schedule the sampling instants
  always @(posedge ckp) begin
    due[1] = due[1] + 1;
    tick[1] <= #(delay_ps[active]) due[1];
  end
  always @(negedge ckp) begin
    due[2] = due[2] + 1;
    tick[2] <= #(delay_ps[active] + skew_ps) due[2];
  end

  always @(tick[1]) begin
    ckout <= #(rise_ps) 1'b1;
    sample(1);
  end
  always @(tick[2]) begin
    ckout <= #(fall_ps) 1'b0;
    sample(2);
  end

  task automatic sample(input int k);
    real instant, nearest;
    logic bit_taken;
    instant = $realtime;
    #(FLIP_PS);
    bit_taken = level[k];
    #(DECIDE_PS - FLIP_PS);
    nearest = crossed_last[k];
    if ((instant + FLIP_PS - crossed_before[k]) ** 2 < (instant + FLIP_PS - nearest) ** 2)
      nearest = crossed_before[k];
    if ((nearest - instant - FLIP_PS) ** 2 < (0.5 * aperture_ps) ** 2) begin
      noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      bit_taken = noise[0];
    end
    if (k == 1) q1 <= #(C2Q_PS - DECIDE_PS) bit_taken;
    else q2 <= #(C2Q_PS - DECIDE_PS) bit_taken;
  endtask

endmodule
