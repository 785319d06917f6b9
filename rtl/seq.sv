`timescale 1ps/1fs
// Bring-up sequencer on the RX reference clock: reset, bias, clock detect, offset calibration,
// train, align, deskew, check, active. Each lane step is sent to the rx_wck domain with a toggle
// and ends when every lane not yet failed has returned it or its time-out runs out; a lane that
// fails a step or does not finish it is moved to the spare once, and a second failure ends in FAIL.
// All 17 lanes run every step, so the spare is trained with the rest and a remap needs no rerun.
// An idle request sends the idle command, and a cleared request or the idle timer the wake
// command, while the RX word count is in the first half of a block, so that both dies take the
// same block end to stop and to restart. A change of speed (CTRL[8]) is made in HALF, between
// BIAS and clock detect.
module seq #(
  parameter int LANES = 17,
  parameter int BLOCK = 256
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  restart,
  input  logic                  hold,
  input  logic                  idle_request,
  input  logic [15:0]           idle_blocks,
  input  logic                  half_request,
  input  logic [31:0]           word_count,
  input  logic [15:0]           bias_wait,
  input  logic [15:0]           sb_wait,
  input  logic [15:0]           timeout_clock,
  input  logic [15:0]           timeout_cal,
  input  logic [15:0]           timeout_train,
  input  logic [15:0]           timeout_align,
  input  logic [15:0]           timeout_deskew,
  input  logic [15:0]           timeout_check,
  input  logic                  win_done,
  input  logic                  win_pass,
  input  logic [LANES-1:0]      ack_sync,
  input  logic [LANES-1:0][1:0] cal_status_even,
  input  logic [LANES-1:0][1:0] cal_status_odd,
  input  logic [LANES-1:0][2:0] eye_status,
  input  logic [LANES-1:0][2:0] align_status,
  input  logic [LANES-1:0]      check_pass,
  output logic [3:0]            state,
  output logic [3:0]            status,
  output logic                  link_active,
  output logic                  bias_en,
  output logic                  clock_ok,
  output logic                  clk_restart,
  output logic [2:0]            rx_cmd,
  output logic                  req_toggle,
  output logic [LANES-1:0]      lane_valid,
  output logic [2:0]            sb_cmd,
  output logic                  remap_valid,
  output logic [4:0]            remap_lane,
  output logic [LANES-1:0]      used,
  output logic [LANES-1:0]      failed,
  output logic [LANES-1:0][3:0] fail_step,
  output logic [4:0]            fail_lane,
  output logic                  fail_lane_valid,
  output logic [31:0]           train_time,
  output logic                  snap_request,
  output logic                  half_mode,
  output logic                  half_switch
);
  // seq_state
  typedef enum logic [3:0] {
    S_RESET = 4'd0, S_BIAS = 4'd1, S_CLKDET = 4'd2, S_CAL = 4'd3, S_TRAIN = 4'd4, S_ALIGN = 4'd5,
    S_DESKEW = 4'd6, S_CHECK = 4'd7, S_ACTIVE = 4'd8, S_HALF = 4'd9, S_IDLE = 4'd10, S_FAIL = 4'd15
  } seq_state_t;
  // seq_status
  typedef enum logic [3:0] {
    F_NONE = 4'd0, F_NO_CLOCK = 4'd1, F_CLOCK_LOST = 4'd2, F_CAL = 4'd3, F_TRAIN = 4'd4,
    F_ALIGN = 4'd5, F_DESKEW = 4'd6, F_CHECK = 4'd7, F_IDLE = 4'd8
  } seq_status_t;
  // RX step commands
  typedef enum logic [2:0] {
    RX_NONE = 3'd0, RX_CAL = 3'd1, RX_TRAIN = 3'd2, RX_ALIGN = 3'd3, RX_MARK = 3'd4,
    RX_VERIFY = 3'd5, RX_CHECK = 3'd6, RX_IDLE = 3'd7
  } rx_cmd_t;
  // sideband commands
  typedef enum logic [2:0] {
    SB_PARK = 3'd0, SB_PRBS = 3'd1, SB_FRAME = 3'd2, SB_MARKER = 3'd3, SB_ACTIVE = 3'd4,
    SB_IDLE = 3'd5
  } sb_cmd_t;
  // lane results
  localparam logic [1:0] CAL_OK = 2'd2;
  localparam logic [2:0] EYE_OK = 3'd1, ALIGN_OK = 3'd1;

  typedef enum logic [2:0] {P_SIDEBAND, P_ISSUE, P_WAIT, P_EVAL, P_REMAP} phase_t;
  phase_t phase;

  logic [15:0]      timer, step_timeout;
  logic             verify_pass, running, clock_lost, evaluating;
  logic [LANES-1:0] step_fail, fails, bad, bad_low;
  logic [3:0]       step_status;
  logic [2:0]       step_rx_cmd;
  logic [4:0]       bad_index;
  logic             bad_single;

  // idle: blocks of the RX word count
  localparam int BLOCK_BITS = $clog2(BLOCK);
  localparam int BLOCK_INDEX_BITS = 32 - BLOCK_BITS;
  logic [BLOCK_INDEX_BITS-1:0] block_now, stop_block, since_stop;
  logic                        first_half, stop_reached, timer_due;
  logic [31:0]                 active_from;
  logic                        active_long, woken;

  assign lane_valid  = ~(ack_sync ^ {LANES{req_toggle}});
  assign link_active = (state == S_ACTIVE);

  // The stop block counts as reached while the block index is less than half its range past it,
  // so a word count that wraps during an idle is read right.
  assign block_now    = word_count[31:BLOCK_BITS];
  assign first_half   = !word_count[BLOCK_BITS-1];
  assign since_stop   = block_now - stop_block;
  assign stop_reached = !since_stop[BLOCK_INDEX_BITS-1];
  assign timer_due    = idle_blocks != '0 && since_stop >= BLOCK_INDEX_BITS'(idle_blocks) - 1'b1;

  // the step's lane verdicts, each valid once the lane has returned the toggle
  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      case (state)
        S_CAL:    step_fail[lane] = cal_status_even[lane] != CAL_OK || cal_status_odd[lane] != CAL_OK;
        S_TRAIN:  step_fail[lane] = eye_status[lane] != EYE_OK;
        S_ALIGN,
        S_DESKEW: step_fail[lane] = align_status[lane] != ALIGN_OK;
        default:  step_fail[lane] = !check_pass[lane];
      endcase
  end

  always_comb
    case (state)
      S_CAL: begin
        step_timeout = timeout_cal;
        step_status  = F_CAL;
        step_rx_cmd  = RX_CAL;
      end
      S_TRAIN: begin
        step_timeout = timeout_train;
        step_status  = F_TRAIN;
        step_rx_cmd  = RX_TRAIN;
      end
      S_ALIGN: begin
        step_timeout = timeout_align;
        step_status  = F_ALIGN;
        step_rx_cmd  = RX_ALIGN;
      end
      S_DESKEW: begin
        step_timeout = timeout_deskew;
        step_status  = F_DESKEW;
        step_rx_cmd  = verify_pass ? RX_VERIFY : RX_MARK;
      end
      default: begin
        step_timeout = timeout_check;
        step_status  = F_CHECK;
        step_rx_cmd  = RX_CHECK;
      end
    endcase

  // lanes carrying product data: 0..15, or all but the remapped one
  assign used       = remap_valid ? ~(LANES'(1) << remap_lane) : ~(LANES'(1) << (LANES - 1));
  assign fails      = (step_fail | ~lane_valid) & ~failed;
  assign bad        = fails & used;
  assign bad_low    = bad & ~(bad - LANES'(1));
  assign bad_single = (bad != '0) && (bad == bad_low);

  always_comb begin
    bad_index = '0;
    for (int lane = LANES - 1; lane >= 0; lane--)
      if (bad[lane])
        bad_index = 5'(lane);
  end

  assign running    = (state != S_ACTIVE) && (state != S_IDLE) && (state != S_FAIL);
  assign clock_lost = clock_ok && win_done && !win_pass && state != S_FAIL;
  assign evaluating = (phase == P_EVAL) && !clock_lost &&
                      (state == S_CAL || state == S_TRAIN || state == S_ALIGN || state == S_DESKEW ||
                       state == S_CHECK);

  // step at which each lane first failed
  for (genvar g = 0; g < LANES; g++) begin : g_lane
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        fail_step[g] <= '0;
      else if (restart)
        fail_step[g] <= '0;
      else if (evaluating && fails[g] && !failed[g])
        fail_step[g] <= state;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= S_RESET;
      status          <= F_NONE;
      phase           <= P_SIDEBAND;
      timer           <= '0;
      verify_pass     <= 1'b0;
      bias_en         <= 1'b0;
      clock_ok        <= 1'b0;
      clk_restart     <= 1'b0;
      rx_cmd          <= RX_NONE;
      req_toggle      <= 1'b0;
      sb_cmd          <= SB_PARK;
      remap_valid     <= 1'b0;
      remap_lane      <= '0;
      failed          <= '0;
      fail_lane       <= '0;
      fail_lane_valid <= 1'b0;
      train_time      <= '0;
      snap_request    <= 1'b0;
      half_mode       <= 1'b0;
      half_switch     <= 1'b0;
      stop_block      <= '0;
      active_from     <= '0;
      active_long     <= 1'b0;
      woken           <= 1'b0;
    end else if (restart) begin
      state           <= S_RESET;
      status          <= F_NONE;
      phase           <= P_SIDEBAND;
      timer           <= '0;
      verify_pass     <= 1'b0;
      bias_en         <= 1'b0;
      clock_ok        <= 1'b0;
      rx_cmd          <= RX_NONE;
      req_toggle      <= !req_toggle;
      sb_cmd          <= SB_PARK;
      remap_valid     <= 1'b0;
      remap_lane      <= '0;
      failed          <= '0;
      fail_lane       <= '0;
      fail_lane_valid <= 1'b0;
      train_time      <= '0;
    end else begin
      clk_restart  <= 1'b0;
      snap_request <= 1'b0;
      timer        <= timer + 16'd1;
      if (running && !(state == S_RESET && hold))
        train_time <= train_time + 32'd1;

      if (clock_lost) begin
        // the forwarded clock went away or off rate
        state           <= S_FAIL;
        status          <= F_CLOCK_LOST;
        fail_lane_valid <= 1'b0;
        rx_cmd          <= RX_NONE;
        req_toggle      <= !req_toggle;
        sb_cmd          <= SB_PARK;
      end else begin
        case (state)
          S_RESET:
            if (hold) begin
              timer <= '0;
            end else if (timer >= 16'd3) begin
              state   <= S_BIAS;
              timer   <= '0;
              bias_en <= 1'b1;
            end
          S_BIAS:
            if (timer >= bias_wait && half_request != half_mode) begin
              // speed switch: the FIFOs are held clear while both dies change over
              state       <= S_HALF;
              timer       <= '0;
              half_mode   <= half_request;
              half_switch <= 1'b1;
            end else if (timer >= bias_wait) begin
              state       <= S_CLKDET;
              timer       <= '0;
              clk_restart <= 1'b1;
            end
          S_HALF:
            if (timer >= 16'd40) begin
              state       <= S_CLKDET;
              timer       <= '0;
              half_switch <= 1'b0;
              clk_restart <= 1'b1;
            end
          S_CLKDET:
            if (win_done && win_pass) begin
              state    <= S_CAL;
              phase    <= P_ISSUE;
              clock_ok <= 1'b1;
            end else if (timer >= timeout_clock) begin
              state  <= S_FAIL;
              status <= F_NO_CLOCK;
            end
          S_ACTIVE: begin
            // a new idle waits a whole block in ACTIVE, so the TX has long taken the last command
            if (word_count - active_from >= 32'(BLOCK))
              active_long <= 1'b1;
            if (idle_request && active_long && first_half) begin
              state      <= S_IDLE;
              timer      <= '0;
              sb_cmd     <= SB_IDLE;
              rx_cmd     <= RX_IDLE;
              req_toggle <= !req_toggle;
              stop_block <= block_now + 1'b1;
              woken      <= 1'b0;
            end
          end
          S_IDLE:
            if (!woken) begin
              // The lanes answer the idle step at once. The wake goes out as a second idle step
              // on the RX side and as ACTIVE to the TX.
              if ((lane_valid | failed) != '1) begin
                if (timer >= timeout_check) begin
                  state      <= S_FAIL;
                  status     <= F_IDLE;
                  rx_cmd     <= RX_NONE;
                  req_toggle <= !req_toggle;
                  sb_cmd     <= SB_PARK;
                end
              end else if (timer >= 16'd2 && stop_reached && first_half && (!idle_request || timer_due)) begin
                woken      <= 1'b1;
                timer      <= '0;
                sb_cmd     <= SB_ACTIVE;
                req_toggle <= !req_toggle;
              end
            end else if (timer >= 16'd2 && (lane_valid | failed) == '1) begin
              // the lanes answer once the checkers run again
              state       <= S_ACTIVE;
              active_from <= word_count;
              active_long <= 1'b0;
            end else if (timer >= timeout_check) begin
              state      <= S_FAIL;
              status     <= F_IDLE;
              rx_cmd     <= RX_NONE;
              req_toggle <= !req_toggle;
              sb_cmd     <= SB_PARK;
            end
          S_CAL, S_TRAIN, S_ALIGN, S_DESKEW, S_CHECK:
            case (phase)
              P_SIDEBAND: begin
                case (state)
                  S_TRAIN: sb_cmd <= SB_PRBS;
                  S_CHECK: sb_cmd <= SB_PRBS;
                  default: sb_cmd <= SB_FRAME;
                endcase
                if (timer >= sb_wait)
                  phase <= P_ISSUE;
              end
              P_ISSUE: begin
                rx_cmd     <= step_rx_cmd;
                req_toggle <= !req_toggle;
                timer      <= '0;
                phase      <= P_WAIT;
                if (state == S_DESKEW)
                  sb_cmd <= SB_MARKER;
              end
              P_WAIT:
                if ((lane_valid | failed) == '1 || timer >= step_timeout)
                  phase <= P_EVAL;
              P_EVAL: begin
                timer  <= '0;
                failed <= failed | fails;
                if (bad == '0) begin
                  // step passed on every product lane
                  phase <= P_SIDEBAND;
                  case (state)
                    S_CAL:    state <= S_TRAIN;
                    S_TRAIN:  state <= S_ALIGN;
                    S_ALIGN: begin
                      state       <= S_DESKEW;
                      phase       <= P_ISSUE;
                      verify_pass <= 1'b0;
                    end
                    S_DESKEW:
                      if (!verify_pass) begin
                        verify_pass <= 1'b1;
                      end else begin
                        state <= S_CHECK;
                      end
                    default: begin
                      state        <= S_ACTIVE;
                      sb_cmd       <= SB_ACTIVE;
                      snap_request <= 1'b1;
                      active_from  <= word_count;
                      active_long  <= 1'b0;
                    end
                  endcase
                end else if (bad_single && !remap_valid && !fails[LANES-1] && !failed[LANES-1]) begin
                  // one product lane lost: move it to the spare and carry on
                  remap_valid <= 1'b1;
                  remap_lane  <= bad_index;
                  phase       <= P_REMAP;
                end else begin
                  state           <= S_FAIL;
                  status          <= step_status;
                  fail_lane       <= bad_index;
                  fail_lane_valid <= 1'b1;
                  rx_cmd          <= RX_NONE;
                  req_toggle      <= !req_toggle;
                  sb_cmd          <= SB_PARK;
                end
              end
              default:
                // remap on its way to the TX; a check is run again on the new lane set
                if (timer >= sb_wait) begin
                  timer <= '0;
                  phase <= P_SIDEBAND;
                  case (state)
                    S_CAL:    state <= S_TRAIN;
                    S_TRAIN:  state <= S_ALIGN;
                    S_ALIGN: begin
                      state       <= S_DESKEW;
                      phase       <= P_ISSUE;
                      verify_pass <= 1'b0;
                    end
                    S_DESKEW:
                      if (!verify_pass)
                        verify_pass <= 1'b1;
                      else
                        state <= S_CHECK;
                    default: ;
                  endcase
                end
            endcase
          default: ;
        endcase
      end
    end
endmodule
