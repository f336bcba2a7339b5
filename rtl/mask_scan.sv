// Mask-scan controller
`timescale 1ps/1fs

module mask_scan #(
  parameter int WAKE_CYCLES = 4,
  parameter int DELAY_WAIT  = 16,
  parameter int VREF_WAIT   = 256,
  parameter int LOCK_LIMIT  = 32
) (
  input  wire        ckout,
  input  wire        rst_n,
  input  wire        start,
  input  wire        mode,
  input  wire  [4:0] scan_vcode,
  input  wire  [3:0] scan_dcode,
  input  wire        check_locked,
  input  wire        check_done,
  input  wire  [8:0] check_errors,
  output logic       check_clear,
  output logic [3:0] dcode,
  output logic [4:0] vcode,
  output logic       sout,
  output logic       sframe,
  output logic       busy,
  output logic       done
);

  localparam int FRAME_BITS = 62;

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] APPLY   = 4'd1;
  localparam logic [3:0] SETTLE  = 4'd2;
  localparam logic [3:0] LOCK    = 4'd3;
  localparam logic [3:0] COUNT   = 4'd4;
  localparam logic [3:0] RECORD  = 4'd5;
  localparam logic [3:0] ANALYSE = 4'd6;
  localparam logic [3:0] LOAD    = 4'd7;
  localparam logic [3:0] SHIFT   = 4'd8;
  localparam logic [3:0] FINISH  = 4'd9;

  logic [3:0]  phase;
  logic [2:0]  wake;
  logic [1:0]  start_sync;
  logic        height;
  logic [4:0]  fixed_code;
  logic [4:0]  index;
  logic [4:0]  last;
  logic [8:0]  wait_count;
  logic        dcode_below;
  logic        dcode_above;
  logic        vcode_off;
  logic        compared;
  logic        vref_moved;
  logic        passed;
  logic [31:0] pass_map;
  logic [31:0] pending;
  logic [4:0]  position;
  logic [3:0]  dcode_target;
  logic [4:0]  vcode_target;
  logic        closed_low_found;
  logic        closed_high_found;
  logic [4:0]  closed_low;
  logic [4:0]  closed_high;
  logic        open_low_found;
  logic        open_high_found;
  logic [4:0]  open_low;
  logic [4:0]  open_high;
  logic [FRAME_BITS-1:0] frame;
  logic [5:0]  frame_left;

  assign last = height ? 5'd31 : 5'd15;

  // Compare the codes a cycle ahead of the step that acts on them
  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n) begin
      dcode_below <= 1'b0;
      dcode_above <= 1'b0;
      vcode_off   <= 1'b0;
    end else begin
      dcode_below <= dcode < dcode_target;
      dcode_above <= dcode > dcode_target;
      vcode_off   <= vcode != vcode_target;
    end

  // Hold off after reset until the delay line's registers have been clocked
  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n)
      wake <= '0;
    else if (wake != 3'(WAKE_CYCLES))
      wake <= wake + 3'd1;

  // Synchronise the start pin
  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n)
      start_sync <= '0;
    else
      start_sync <= {start_sync[0], start};

  always_ff @(posedge ckout or negedge rst_n)
    if (!rst_n) begin
      phase             <= IDLE;
      height            <= 1'b0;
      fixed_code        <= '0;
      index             <= '0;
      dcode_target      <= '0;
      vcode_target      <= '0;
      compared          <= 1'b0;
      wait_count        <= '0;
      vref_moved        <= 1'b0;
      passed            <= 1'b0;
      pass_map          <= '0;
      pending           <= '0;
      position          <= '0;
      closed_low_found  <= 1'b0;
      closed_high_found <= 1'b0;
      closed_low        <= '0;
      closed_high       <= '0;
      open_low_found    <= 1'b0;
      open_high_found   <= 1'b0;
      open_low          <= '0;
      open_high         <= '0;
      frame             <= '0;
      frame_left        <= '0;
      check_clear       <= 1'b0;
      dcode             <= '0;
      vcode             <= '0;
      sout              <= 1'b0;
      sframe            <= 1'b0;
      busy              <= 1'b0;
      done              <= 1'b0;
    end else begin
      check_clear <= 1'b0;
      sout        <= 1'b0;
      sframe      <= 1'b0;

      case (phase)
        IDLE: begin
          done <= 1'b0;
          if (wake == 3'(WAKE_CYCLES) && start_sync[1]) begin
            height     <= mode;
            fixed_code <= mode ? {1'b0, scan_dcode} : scan_vcode;
            index      <= '0;
            dcode_target <= mode ? scan_dcode : 4'd0;
            vcode_target <= mode ? 5'd0 : scan_vcode;
            compared   <= 1'b0;
            pass_map   <= '0;
            vref_moved <= 1'b0;
            busy       <= 1'b1;
            phase      <= APPLY;
          end
        end

        // Walk dcode one code every second cycle, once the comparison has seen
        // the last step, then set vcode
        APPLY: begin
          compared <= !compared;
          if (compared) begin
            if (dcode_below)
              dcode <= dcode + 4'd1;
            else if (dcode_above)
              dcode <= dcode - 4'd1;
            else if (vcode_off) begin
              vcode      <= vcode_target;
              vref_moved <= 1'b1;
            end else begin
              wait_count <= vref_moved ? 9'(VREF_WAIT - 1) : 9'(DELAY_WAIT - 1);
              vref_moved <= 1'b0;
              phase      <= SETTLE;
            end
          end
        end

        SETTLE: begin
          if (wait_count != 9'd0)
            wait_count <= wait_count - 9'd1;
          else begin
            check_clear <= 1'b1;
            wait_count  <= 9'(LOCK_LIMIT + 1);
            phase       <= LOCK;
          end
        end

        // Wait for the lock, and fail a stream that never locks. The checker's status is
        // stale in the cycle of its clear, so that cycle is skipped.
        LOCK: begin
          if (check_locked && !check_clear)
            phase <= COUNT;
          else if (wait_count != 9'd0)
            wait_count <= wait_count - 9'd1;
          else begin
            passed <= 1'b0;
            phase  <= RECORD;
          end
        end

        COUNT: begin
          if (!check_locked) begin
            passed <= 1'b0;
            phase  <= RECORD;
          end else if (check_done) begin
            passed <= check_errors == 9'd0;
            phase  <= RECORD;
          end
        end

        RECORD: begin
          pass_map[index] <= passed;
          if (index == last) begin
            pending           <= pass_map | (32'(passed) << index);
            position          <= '0;
            closed_low_found  <= 1'b0;
            closed_high_found <= 1'b0;
            closed_low        <= '0;
            closed_high       <= '0;
            open_low_found    <= 1'b0;
            open_high_found   <= 1'b0;
            open_low          <= '0;
            open_high         <= '0;
            phase             <= ANALYSE;
          end else begin
            index <= index + 5'd1;
            if (height)
              vcode_target <= index + 5'd1;
            else
              dcode_target <= index[3:0] + 4'd1;
            compared <= 1'b0;
            phase <= APPLY;
          end
        end

        // Find the first failing run and the first passing run bounded on both sides
        ANALYSE: begin
          if (pending[0] && !pending[1]) begin
            if (!closed_low_found) begin
              closed_low_found <= 1'b1;
              closed_low       <= position + 5'd1;
            end
            if (open_low_found && !open_high_found) begin
              open_high_found <= 1'b1;
              open_high       <= position;
            end
          end
          if (!pending[0] && pending[1]) begin
            if (!open_low_found) begin
              open_low_found <= 1'b1;
              open_low       <= position + 5'd1;
            end
            if (closed_low_found && !closed_high_found) begin
              closed_high_found <= 1'b1;
              closed_high       <= position;
            end
          end
          pending  <= pending >> 1;
          position <= position + 5'd1;
          if (position + 5'd1 == last)
            phase <= LOAD;
        end

        LOAD: begin
          frame <= {pass_map,
                    open_high, open_low, open_high_found, open_low_found,
                    closed_high, closed_low, closed_high_found, closed_low_found,
                    fixed_code, height};
          frame_left <= 6'(FRAME_BITS);
          phase      <= SHIFT;
        end

        // Shift the results out, first bit first
        SHIFT: begin
          if (frame_left != 6'd0) begin
            sout       <= frame[0];
            sframe     <= 1'b1;
            frame      <= frame >> 1;
            frame_left <= frame_left - 6'd1;
          end else begin
            busy  <= 1'b0;
            done  <= 1'b1;
            phase <= FINISH;
          end
        end

        // Wait for the tester to drop start
        FINISH: begin
          if (!start_sync[1])
            phase <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
