// ULURX model driven from a stimulus file
`timescale 1ps/1fs

module ulurx_drive;

  real din = 0.0;
  logic ckp = 1'b0;
  logic [3:0] dcode = 4'd0;
  logic [4:0] vcode = 5'd16;
  wire q1, q2, ckout;

  ulurx_model model (.din(din), .ckp(ckp), .dcode(dcode), .vcode(vcode),
                     .q1(q1), .q2(q2), .ckout(ckout));

  string stimulus_name, edges_name;
  integer stimulus, edges;

  // record every output edge
  always @(q1) if (edges) $fdisplay(edges, "%0.4f q1 %0d", $realtime, q1);
  always @(q2) if (edges) $fdisplay(edges, "%0.4f q2 %0d", $realtime, q2);
  always @(ckout) if (edges) $fdisplay(edges, "%0.4f ckout %0d", $realtime, ckout);

  initial begin
    integer fields, count;
    real when, value, last;
    string line, signal, extra;

    if (!$value$plusargs("stimulus=%s", stimulus_name))
      $fatal(1, "ulurx_drive: no +stimulus=FILE given");
    if (!$value$plusargs("edges=%s", edges_name))
      $fatal(1, "ulurx_drive: no +edges=FILE given");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0)
      $fatal(1, "ulurx_drive: cannot open %s", stimulus_name);
    edges = $fopen(edges_name, "w");
    if (edges == 0)
      $fatal(1, "ulurx_drive: cannot write %s", edges_name);

    // apply each row at its time: time_ps signal value
    count = 0;
    last = 0.0;
    while ($fgets(line, stimulus)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%f %s %f %s", when, signal, value, extra);
      if (fields != 3 || when < last)
        $fatal(1, "ulurx_drive: %s: garbled or unsorted row: %s", stimulus_name, line);
      #(when - $realtime);
      last = when;
      if (signal == "din")
        din = value;
      else if (signal == "ckp")
        ckp = value != 0.0;
      else if (signal == "dcode")
        dcode = $rtoi(value);
      else if (signal == "vcode")
        vcode = $rtoi(value);
      else
        $fatal(1, "ulurx_drive: unknown signal %s", signal);
      count++;
    end
    $fclose(stimulus);
    if (count == 0)
      $fatal(1, "ulurx_drive: %s holds no rows", stimulus_name);

    // let the last decisions come out
    #5000;
    $fclose(edges);
    $display("ulurx_drive: %0d stimulus rows applied up to %0.1f ps", count, last);
    $finish;
  end

endmodule
