// ULURX real-number model
`timescale 1ps/1fs

module ulurx_model (
  input  real       din,    // data pin, volts
  input  wire       ckp,    // forwarded clock, 1 while ckp is above ckn
  input  wire [3:0] dcode,
  input  wire [4:0] vcode,
  output logic      q1, q2, ckout
);

  localparam integer ROWS = 256;
  localparam integer HISTORY = 8;
  localparam real SAMPLE_PS = 10.0;

  // tables
  real vref_mv [0:31];
  real delay_ps [0:15];
  real vdd_v, skew_ps, ckout_rise_ps, ckout_fall_ps;
  integer overdrive_rows, skew_rows;
  real overdrive_axis [0:ROWS-1];
  real overdrive_c2q [0:3][0:ROWS-1];   // q1_rise, q1_fall, q2_rise, q2_fall
  real skew_axis [0:ROWS-1];
  real skew_c2q [0:3][0:ROWS-1];

  // settings
  string tables;
  real offset_mv [1:2];
  real aperture_ps;
  logic ready = 1'b0;

  // crossings of each flip-flop's threshold by din
  logic above [1:2];
  real crossing_time [1:2][0:HISTORY-1];
  logic crossing_rising [1:2][0:HISTORY-1];
  integer crossings [1:2];
  real din_before, din_time;

  // delay code pipeline, one entry a ck_dl cycle
  integer cycle = 0;
  integer captures = 0;
  integer falls = 0;
  logic [3:0] captured [0:15];
  real fall_time [0:15];

  // state that each flip-flop decided last
  logic state [1:2];

  initial begin
    q1 = 1'b0;
    q2 = 1'b0;
    ckout = 1'b0;
    state[1] = 1'b0;
    state[2] = 1'b0;
    crossings[1] = 0;
    crossings[2] = 0;
  end

  // --------------------------------------------------------------------------
  // Table reading

  function automatic integer data_line(input string line);
    integer index;
    data_line = 0;
    for (index = 0; index < line.len(); index++) begin
      if (line[index] == "#")
        return 0;
      if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r")
        return 1;
    end
  endfunction

  function automatic integer open_table(input string name);
    open_table = $fopen({tables, "/", name}, "r");
    if (open_table == 0)
      $fatal(1, "ulurx_model: cannot open %s/%s", tables, name);
  endfunction

  // vref.tab (32 rows) or delay.tab (16 rows)
  task automatic read_code_table(input string name, input integer count);
    integer file, fields, code, rows;
    real value;
    string line, extra;
    file = open_table(name);
    rows = 0;
    while ($fgets(line, file)) begin
      if (!data_line(line))
        continue;
      fields = $sscanf(line, "%d %f %s", code, value, extra);
      if (fields != 2 || code != rows || rows >= count)
        $fatal(1, "ulurx_model: %s: garbled row %0d: %s", name, rows, line);
      if (count == 32)
        vref_mv[rows] = value;
      else
        delay_ps[rows] = value;
      rows++;
    end
    $fclose(file);
    if (rows != count)
      $fatal(1, "ulurx_model: %s has %0d rows, not %0d", name, rows, count);
  endtask

  task automatic read_timing;
    integer file, fields, seen;
    real value;
    string line, name, extra;
    file = open_table("timing.tab");
    seen = 0;
    while ($fgets(line, file)) begin
      if (!data_line(line))
        continue;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2)
        $fatal(1, "ulurx_model: timing.tab: garbled row: %s", line);
      if (name == "vdd_v") begin
        vdd_v = value;
        seen |= 1;
      end else if (name == "skew_ps") begin
        skew_ps = value;
        seen |= 2;
      end else if (name == "ckout_rise_ps") begin
        ckout_rise_ps = value;
        seen |= 4;
      end else if (name == "ckout_fall_ps") begin
        ckout_fall_ps = value;
        seen |= 8;
      end else begin
        $fatal(1, "ulurx_model: timing.tab: unknown row %s", name);
      end
    end
    $fclose(file);
    if (seen != 15)
      $fatal(1, "ulurx_model: timing.tab lacks a row (found mask %0d of 15)", seen);
  endtask

  // c2q_overdrive.tab or c2q_skew.tab
  task automatic read_c2q_table(input string name, input logic skew_table);
    integer file, fields, rows;
    real x, a, b, c, d, last;
    string line, extra;
    file = open_table(name);
    rows = 0;
    while ($fgets(line, file)) begin
      if (!data_line(line))
        continue;
      fields = $sscanf(line, "%f %f %f %f %f %s", x, a, b, c, d, extra);
      if (fields != 5 || rows >= ROWS)
        $fatal(1, "ulurx_model: %s: garbled row %0d: %s", name, rows, line);
      if (rows > 0 && x <= last)
        $fatal(1, "ulurx_model: %s is not sorted at row %0d", name, rows);
      if (!skew_table && (a <= 0.0 || b <= 0.0 || c <= 0.0 || d <= 0.0))
        $fatal(1, "ulurx_model: %s: clock-to-Q not positive in row %0d", name, rows);
      last = x;
      if (skew_table) begin
        skew_axis[rows] = x;
        skew_c2q[0][rows] = a;
        skew_c2q[1][rows] = b;
        skew_c2q[2][rows] = c;
        skew_c2q[3][rows] = d;
      end else begin
        overdrive_axis[rows] = x;
        overdrive_c2q[0][rows] = a;
        overdrive_c2q[1][rows] = b;
        overdrive_c2q[2][rows] = c;
        overdrive_c2q[3][rows] = d;
      end
      rows++;
    end
    $fclose(file);
    if (rows < 2)
      $fatal(1, "ulurx_model: %s has fewer than two rows", name);
    if (skew_table)
      skew_rows = rows;
    else
      overdrive_rows = rows;
  endtask

  initial begin
    real offset;
    if (!$value$plusargs("tables=%s", tables))
      $fatal(1, "ulurx_model: no +tables=DIR given");
    if (!$value$plusargs("offset1_mv=%f", offset))
      offset = 0.0;
    offset_mv[1] = offset;
    if (!$value$plusargs("offset2_mv=%f", offset))
      offset = 0.0;
    offset_mv[2] = offset;

    read_code_table("vref.tab", 32);
    read_code_table("delay.tab", 16);
    read_timing();
    read_c2q_table("c2q_overdrive.tab", 1'b0);
    read_c2q_table("c2q_skew.tab", 1'b1);

    // Wait for the whole positive side of the skew table before deciding
    aperture_ps = skew_axis[skew_rows-1];
    if (aperture_ps <= 0.0 || skew_axis[0] >= 0.0)
      $fatal(1, "ulurx_model: c2q_skew.tab does not span both sides of the tail turn-on");

    $display("ulurx_model: tables from %s (%0.3f V), offsets %0.2f and %0.2f mV",
             tables, vdd_v, offset_mv[1], offset_mv[2]);
    din_before = din;
    din_time = $realtime;
    above[1] = din > threshold(1);
    above[2] = din > threshold(2);
    ready = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Table look-up

  function automatic real threshold(input integer flop);
    threshold = (vref_mv[vcode] + offset_mv[flop]) * 1e-3;
  endfunction

  function automatic real overdrive_lookup(input integer column, input real overdrive_mv);
    integer row;
    real share;
    if (overdrive_mv <= overdrive_axis[0])
      return overdrive_c2q[column][0];
    if (overdrive_mv >= overdrive_axis[overdrive_rows-1])
      return overdrive_c2q[column][overdrive_rows-1];
    row = 0;
    while (overdrive_axis[row+1] < overdrive_mv)
      row++;
    share = (overdrive_mv - overdrive_axis[row]) / (overdrive_axis[row+1] - overdrive_axis[row]);
    return overdrive_c2q[column][row] + share * (overdrive_c2q[column][row+1] - overdrive_c2q[column][row]);
  endfunction

  // One part of a skew column: its positive entries (edges that took the level after the
  // crossing) or its negative ones (edges that took the level before). Zero marks no edge.
  function automatic logic in_part(input real entry, input logic positive);
    in_part = positive ? entry > 0.0 : entry < 0.0;
  endfunction

  // The positive part holds up to its last row and the negative part from its first row
  function automatic logic part_covers(input integer column, input real skew, input logic positive);
    integer row;
    part_covers = 1'b0;
    for (row = 0; row < skew_rows; row++)
      if (in_part(skew_c2q[column][row], positive) && (positive ? skew_axis[row] >= skew : skew_axis[row] <= skew))
        part_covers = 1'b1;
  endfunction

  // Clock-to-Q from the part's own rows, linear between them and held beyond them
  function automatic real part_lookup(input integer column, input real skew, input logic positive);
    integer row, lower, upper;
    real share, entry;
    lower = -1;
    upper = -1;
    for (row = 0; row < skew_rows; row++) begin
      if (!in_part(skew_c2q[column][row], positive))
        continue;
      if (skew_axis[row] <= skew)
        lower = row;
      if (skew_axis[row] >= skew && upper < 0)
        upper = row;
    end
    if (lower < 0)
      entry = skew_c2q[column][upper];
    else if (upper < 0 || upper == lower)
      entry = skew_c2q[column][lower];
    else begin
      share = (skew - skew_axis[lower]) / (skew_axis[upper] - skew_axis[lower]);
      entry = skew_c2q[column][lower] + share * (skew_c2q[column][upper] - skew_c2q[column][lower]);
    end
    part_lookup = entry > 0.0 ? entry : -entry;
  endfunction

  // --------------------------------------------------------------------------
  // Crossings of the threshold by din

  task automatic track(input integer flop, input logic moved);
    real level, when;
    logic now_above;
    integer slot;
    level = threshold(flop);
    now_above = din > level;
    if (now_above == above[flop])
      return;

    // Interpolate between din's last two values where they come at most 10 ps apart, as
    // on a sampled ramp. A change after a longer hold, or a threshold step, crosses now.
    when = $realtime;
    if (moved && din != din_before && $realtime - din_time <= SAMPLE_PS)
      when = din_time + ($realtime - din_time) * (level - din_before) / (din - din_before);
    slot = crossings[flop] % HISTORY;
    crossing_time[flop][slot] = when;
    crossing_rising[flop][slot] = now_above;
    crossings[flop]++;
    above[flop] = now_above;
  endtask

  always @(din) begin
    if (ready && !$isunknown(vcode)) begin
      track(1, 1'b1);
      track(2, 1'b1);
    end
    din_before = din;
    din_time = $realtime;
  end

  always @(vcode) begin
    if (ready && !$isunknown(vcode)) begin
      track(1, 1'b0);
      track(2, 1'b0);
    end
  end

  // --------------------------------------------------------------------------
  // Decision of one flip-flop

  task automatic sample(input integer flop, input real instant, input integer number);
    integer index, nearest, column;
    real skew, distance, c2q, level, overdrive_mv;
    logic after_level, positive, taken;

    // wait for the sampling instant and then for the aperture
    #(instant - $realtime);

    // capture dcode in ck_dl's low phase, at the falling-edge flip-flop's instant
    if (flop == 2) begin
      captured[number % 16] = dcode;
      captures = number;
    end
    #(aperture_ps);
    if ($isunknown(vcode))
      $fatal(1, "ulurx_model: vcode is unknown at a sampling instant");

    // find the nearest crossing on either side
    nearest = -1;
    distance = 0.0;
    for (index = 0; index < HISTORY && index < crossings[flop]; index++) begin
      skew = crossing_time[flop][index] - instant;
      if (nearest < 0 || (skew > 0.0 ? skew : -skew) < distance) begin
        nearest = index;
        distance = skew > 0.0 ? skew : -skew;
      end
    end

    // near a crossing, the skew table gives the level and its clock-to-Q
    if (nearest >= 0)
      skew = crossing_time[flop][nearest] - instant;
    if (nearest >= 0 && skew >= skew_axis[0] && skew <= skew_axis[skew_rows-1]) begin
      column = 2 * (flop - 1) + (state[flop] ? 1 : 0);
      after_level = crossing_rising[flop][nearest];

      // Only one of the two levels makes an edge from the present state, so only that
      // part of the column is read.
      positive = after_level != state[flop];
      if (part_covers(column, skew, positive)) begin
        taken = positive ? after_level : !after_level;
        c2q = part_lookup(column, skew, positive);
      end else begin
        taken = state[flop];
      end
    end

    // far from any crossing, the settled overdrive does
    else begin
      level = threshold(flop);
      taken = din > level;
      overdrive_mv = (din > level ? din - level : level - din) * 1e3;
      column = 2 * (flop - 1) + (taken ? 0 : 1);
      c2q = overdrive_lookup(column, overdrive_mv);
    end

    // drive the output after its clock-to-Q
    if (taken == state[flop])
      return;
    state[flop] = taken;
    if (c2q > aperture_ps)
      #(c2q - aperture_ps);
    if (flop == 1)
      q1 = taken;
    else
      q2 = taken;
  endtask

  // --------------------------------------------------------------------------
  // Sampling instants

  task automatic launch_cycle(input integer number, input real rise);
    logic [3:0] code;
    real instant1, instant2;

    // A new dcode takes effect two ck_dl cycles after the ckout edge that launched it
    if (number <= 2) begin
      code = dcode;
    end else begin
      wait (captures >= number - 2);
      code = captured[(number - 2) % 16];
    end
    if ($isunknown(code))
      $fatal(1, "ulurx_model: dcode is unknown for ck_dl cycle %0d", number);
    instant1 = rise + delay_ps[code];
    if (instant1 < $realtime)
      $fatal(1, "ulurx_model: the code for cycle %0d arrived after its sampling instant", number);
    fork
      sample(1, instant1, number);
      edge_ckout(1'b1, instant1 + ckout_rise_ps);
    join_none

    // the falling-edge flip-flop follows the next ckp fall with the same code
    wait (falls >= number);
    instant2 = fall_time[number % 16] + delay_ps[code] + skew_ps;
    fork
      sample(2, instant2, number);
      edge_ckout(1'b0, instant2 + ckout_fall_ps);
    join_none
  endtask

  task automatic edge_ckout(input logic value, input real when);
    #(when - $realtime);
    ckout = value;
  endtask

  always @(posedge ckp) begin
    if (ready) begin
      cycle++;
      fork
        launch_cycle(cycle, $realtime);
      join_none
    end
  end

  always @(negedge ckp) begin
    if (ready && cycle > falls) begin
      falls = cycle;
      fall_time[cycle % 16] = $realtime;
    end
  end

endmodule
