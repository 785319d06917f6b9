`timescale 1ps/1fs
// Offset calibration of one slicer with its input tied to the reference. The sign and then
// magnitude bits t5..t0 are found by a binary search, each decided on a majority of N decisions
// taken after the trim settles; a check at one LSB either side must then see ones below and
// zeros above. A failed check moves the result one code toward the side that failed and checks
// again, until the check passes or the time-out ends it.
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

  typedef enum logic [1:0] {SETTLE, MEASURE, DECIDE} phase_t;
  phase_t phase;

  // step 0 finds the sign, steps 1..6 the magnitude bits 5..0, steps 7 and 8 check v - 1 and v + 1
  logic [3:0]  step;
  logic        sign;
  logic [5:0]  mag;
  logic        below_lo;
  logic [3:0]  wait_count;
  logic [4:0]  left, ones, n_used;
  logic [15:0] elapsed;
  logic        ones_major;
  logic [6:0]  try_trim;
  logic [7:0]  take_mask;
  logic [4:0]  take_ones;

  // signed trim value to sign-magnitude lines, saturating at full scale
  function automatic logic [6:0] to_lines(input logic signed [7:0] v);
    logic signed [7:0] c;
    c = (v > 8'sd63) ? 8'sd63 : (v < -8'sd63) ? -8'sd63 : v;
    return (c < 0) ? {1'b1, 6'(-c)} : {1'b0, 6'(c)};
  endfunction

  function automatic logic signed [7:0] value(input logic s, input logic [5:0] m);
    return s ? -$signed({2'b00, m}) : $signed({2'b00, m});
  endfunction

  always_comb begin
    case (step)
      4'd0:    try_trim = 7'd0;
      4'd7:    try_trim = to_lines(value(sign, mag) - 8'sd1);
      4'd8:    try_trim = to_lines(value(sign, mag) + 8'sd1);
      default: try_trim = {sign, mag | (6'b100000 >> (step - 4'd1))};
    endcase
  end

  assign n_used     = (decisions == 5'd0) ? 5'd1 : decisions;
  assign ones_major = {ones, 1'b0} > {1'b0, n_used};
  assign take_mask  = (left >= 5'd8) ? 8'hFF : 8'((9'd1 << left) - 9'd1);
  assign take_ones  = 5'($countones(dec & take_mask));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= SETTLE;
      step       <= '0;
      sign       <= 1'b0;
      mag        <= '0;
      below_lo   <= 1'b0;
      wait_count <= '0;
      left       <= '0;
      ones       <= '0;
      elapsed    <= '0;
      trim       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      status     <= ST_IDLE;
    end else if (start) begin
      phase      <= SETTLE;
      step       <= '0;
      sign       <= 1'b0;
      mag        <= '0;
      wait_count <= '0;
      elapsed    <= '0;
      trim       <= '0;
      busy       <= 1'b1;
      done       <= 1'b0;
      status     <= ST_BUSY;
    end else if (busy && (stop || elapsed >= timeout)) begin
      trim   <= {sign, mag};
      busy   <= 1'b0;
      done   <= 1'b1;
      status <= ST_TIMEOUT;
    end else if (busy) begin
      elapsed <= elapsed + 16'd1;
      case (phase)
        SETTLE: begin
          trim <= try_trim;
          if (wait_count >= discard) begin
            phase <= MEASURE;
            left  <= n_used;
            ones  <= '0;
          end else begin
            wait_count <= wait_count + 4'd1;
          end
        end
        MEASURE: begin
          ones <= ones + take_ones;
          left <= (left >= 5'd8) ? left - 5'd8 : 5'd0;
          if (left <= 5'd8)
            phase <= DECIDE;
        end
        default: begin
          // a majority of ones puts the trip point below zero
          phase      <= SETTLE;
          wait_count <= '0;
          step       <= step + 4'd1;
          case (step)
            4'd0: begin
              sign <= !ones_major;
              mag  <= '0;
            end
            4'd7: below_lo <= ones_major;
            4'd8: begin
              if (below_lo && !ones_major) begin
                trim   <= {sign, mag};
                busy   <= 1'b0;
                done   <= 1'b1;
                status <= ST_OK;
              end else begin
                // walk one code toward the side that failed and check again
                {sign, mag} <= below_lo ? to_lines(value(sign, mag) + 8'sd1)
                                        : to_lines(value(sign, mag) - 8'sd1);
                step <= 4'd7;
              end
            end
            default:
              if (ones_major != sign)
                mag <= mag | (6'b100000 >> (step - 4'd1));
          endcase
        end
      endcase
    end
endmodule
