`timescale 1ps/1fs
// Offset calibration of one slicer with its input tied to the reference. A binary search finds
// the sign and then magnitude bits t5..t0, each trial decided on a majority of N decisions taken
// after the trim settles. A walk then steps from the last trial one code at a time toward the
// side its decision points to, and ends on the first code whose decision differs from the one
// before it, so the result lies on a crossing. A walk that runs past full scale holds full scale
// until the time-out ends it.
module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic [4:0]  decisions,
  input  logic [3:0]  discard,
  input  logic [15:0] timeout,
  input  logic [7:0]  dec,
  output logic [6:0]  trim,
  output logic        busy,
  output logic        done,
  output logic [1:0]  status
);
  localparam logic [1:0] ST_IDLE = 2'd0, ST_BUSY = 2'd1, ST_OK = 2'd2, ST_TIMEOUT = 2'd3;

  // step 0 finds the sign, steps 1..6 the magnitude bits 5..0
  logic [2:0]  step;
  logic        sign;
  logic [5:0]  mag;
  logic        walking, held;
  logic signed [7:0] code;
  logic        code_ones;
  logic [3:0]  wait_count;
  logic [4:0]  left, ones, n_used;
  logic [5:0]  ones_total;
  logic [15:0] elapsed;
  logic        ones_major;
  logic [7:0]  take_mask;
  logic [5:0]  bit_now, mag_kept;
  logic signed [7:0] trial, next;

  // signed trim value to sign-magnitude lines, saturating at full scale; a negative value sets t6
  function automatic logic [6:0] to_lines(input logic signed [7:0] v);
    logic signed [7:0] c;
    c = (v > 8'sd63) ? 8'sd63 : (v < -8'sd63) ? -8'sd63 : v;
    return (c < 0) ? {1'b1, 6'(-c)} : {1'b0, 6'(c)};
  endfunction

  function automatic logic signed [7:0] value(input logic s, input logic [5:0] m);
    return s ? -$signed({2'b00, m}) : $signed({2'b00, m});
  endfunction

  // the decision being completed: a majority of ones puts the trip point below zero
  assign n_used     = (decisions == 5'd0) ? 5'd1 : decisions;
  assign take_mask  = (left >= 5'd8) ? 8'hFF : 8'((9'd1 << left) - 9'd1);
  assign ones_total = {1'b0, ones} + 6'($countones(dec & take_mask));
  assign ones_major = {ones_total, 1'b0} > {2'b00, n_used};

  // trial under test, and the next one after this decision
  assign bit_now  = 6'b100000 >> (step - 3'd1);
  assign mag_kept = (ones_major != sign) ? (mag | bit_now) : mag;
  assign trial    = walking ? code + (code_ones ? 8'sd1 : -8'sd1) : value(sign, mag | bit_now);
  assign next     = trial + (ones_major ? 8'sd1 : -8'sd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step       <= '0;
      sign       <= 1'b0;
      mag        <= '0;
      walking    <= 1'b0;
      held       <= 1'b0;
      code       <= '0;
      code_ones  <= 1'b0;
      wait_count <= '0;
      left       <= '0;
      ones       <= '0;
      elapsed    <= '0;
      trim       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      status     <= ST_IDLE;
    end else if (start) begin
      step       <= '0;
      sign       <= 1'b0;
      mag        <= '0;
      walking    <= 1'b0;
      held       <= 1'b0;
      wait_count <= discard;
      left       <= n_used;
      ones       <= '0;
      elapsed    <= '0;
      trim       <= '0;
      busy       <= 1'b1;
      done       <= 1'b0;
      status     <= ST_BUSY;
    end else if (busy && (stop || elapsed >= timeout)) begin
      trim   <= walking ? to_lines(code) : {sign, mag};
      busy   <= 1'b0;
      done   <= 1'b1;
      status <= ST_TIMEOUT;
    end else if (busy) begin
      elapsed <= elapsed + 16'd1;
      if (held) begin
        // past full scale: wait for the time-out
      end else if (wait_count != '0) begin
        wait_count <= wait_count - 4'd1;
      end else if (left > 5'd8) begin
        ones <= ones_total[4:0];
        left <= left - 5'd8;
      end else begin
        wait_count <= discard;
        left       <= n_used;
        ones       <= '0;
        if (step == 3'd0) begin
          // sign at code 0: ones give t6 = 0
          sign <= !ones_major;
          mag  <= '0;
          step <= 3'd1;
          trim <= {!ones_major, 6'b100000};
        end else if (!walking) begin
          mag <= mag_kept;
          if (step == 3'd6) begin
            // the walk starts from the last trial, toward the side its decision points to
            walking   <= 1'b1;
            code      <= trial;
            code_ones <= ones_major;
            held      <= (next > 8'sd63) || (next < -8'sd63);
            trim      <= to_lines(next);
          end else begin
            step <= step + 3'd1;
            trim <= {sign, mag_kept | (bit_now >> 1)};
          end
        end else if (ones_major != code_ones) begin
          // a crossing: this trial's decision differs from the code before it
          trim   <= to_lines(code);
          busy   <= 1'b0;
          done   <= 1'b1;
          status <= ST_OK;
        end else begin
          code <= trial;
          held <= (next > 8'sd63) || (next < -8'sd63);
          trim <= to_lines(next);
        end
      end
    end
endmodule
