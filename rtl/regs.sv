`timescale 1ps/1fs
// Register port on the reference clock, lane result read-back and the sideband to the TX die.
// Lane results live in the slices on rx_wck; each slice returns the word that reg_addr[3:0]
// selects, and a lane's words read as 0 unless the lane has returned the step toggle (they hold
// still then). Counters read from the last snapshot.
module regs #(
  parameter int LANES = 17
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [11:0]             reg_addr,
  input  logic                    reg_we,
  input  logic [31:0]             reg_wdata,
  output logic [31:0]             reg_rdata,
  // settings
  output logic                    restart,
  output logic                    hold,
  output logic [1:0]              prbs_order,
  output logic [4:0]              cal_decisions,
  output logic [3:0]              cal_discard,
  output logic [15:0]             cal_timeout,
  output logic [7:0]              eye_words,
  output logic [3:0]              eye_discard,
  output logic [3:0]              lock_words,
  output logic [3:0]              pi_step,
  output logic [15:0]             check_words,
  output logic [15:0]             bias_wait,
  output logic [15:0]             sb_wait,
  output logic [15:0]             timeout_clock,
  output logic [15:0]             timeout_cal,
  output logic [15:0]             timeout_train,
  output logic [15:0]             timeout_align,
  output logic [15:0]             timeout_deskew,
  output logic [15:0]             timeout_check,
  output logic                    idle_request,
  output logic                    half_request,
  output logic [15:0]             idle_blocks,
  output logic                    snap_toggle,
  input  logic                    snap_request,
  input  logic                    snap_ack_sync,
  // sideband
  input  logic [2:0]              sb_cmd,
  input  logic                    remap_valid,
  input  logic                    half_mode,
  input  logic [4:0]              remap_lane,
  output logic [15:0]             sb_to_tx,
  // sequencer status
  input  logic [3:0]              state,
  input  logic [3:0]              status,
  input  logic                    link_active,
  input  logic                    clock_ok,
  input  logic [7:0]              clock_count,
  input  logic                    clock_pass,
  input  logic [4:0]              fail_lane,
  input  logic                    fail_lane_valid,
  input  logic [31:0]             train_time,
  input  logic [LANES-1:0]        used,
  input  logic [LANES-1:0]        failed,
  input  logic [LANES-1:0][3:0]   fail_step,
  input  logic [LANES-1:0]        lane_valid,
  input  logic [31:0]             word_count,
  // lane read-back: each slice's word at reg_addr[3:0]
  input  logic [LANES-1:0][31:0]  lane_word
);
  localparam logic [31:0] ID = 32'h4F4E_0001;

  // addresses
  localparam logic [11:0] A_ID = 12'h000, A_CTRL = 12'h001, A_STATUS = 12'h002,
                          A_TRAIN_TIME = 12'h003, A_CLOCK = 12'h004, A_FAILED = 12'h005,
                          A_VALID = 12'h006, A_WORDS = 12'h007, A_SNAP = 12'h008,
                          A_PRODUCT = 12'h009, A_CAL = 12'h010, A_EYE = 12'h011,
                          A_CHECK = 12'h012, A_WAIT = 12'h013, A_TO_CLOCK = 12'h014,
                          A_TO_CAL = 12'h015, A_TO_TRAIN = 12'h016, A_TO_ALIGN = 12'h017,
                          A_TO_DESKEW = 12'h018, A_TO_CHECK = 12'h019, A_IDLE = 12'h01A,
                          A_LANE0 = 12'h100;

  logic [3:0]  drv_en;
  logic        snap_valid;
  logic [15:0] product_failed;
  logic        spare_failed;
  logic [3:0]  bank_word;
  logic [7:0]  lane_index;
  logic [31:0] read_value;


  assign snap_valid = (snap_ack_sync == snap_toggle);

  // failed lanes in product order
  logic [LANES-1:0][0:0] failed_physical, failed_product;
  for (genvar p = 0; p < LANES; p++) begin : g_failed
    assign failed_physical[p] = failed[p];
  end
  remap #(.LANES(LANES), .WIDTH(1), .SCATTER(1'b0)) u_product (
    .valid(remap_valid), .lane(remap_lane), .din(failed_physical), .dout(failed_product));
  assign spare_failed = failed_product[LANES-1][0];
  for (genvar j = 0; j < 16; j++) begin : g_product
    assign product_failed[j] = failed_product[j][0];
  end

  // lane words: each slice returns its word at reg_addr[3:0], the status word is built here
  logic [31:0] lane_read;
  logic [3:0]  lane_fail_step;
  logic        lane_ok, lane_used, lane_failed;

  assign bank_word   = reg_addr[3:0];
  assign lane_index  = reg_addr[11:4] - A_LANE0[11:4];

  always_comb begin
    lane_read      = '0;
    lane_ok        = 1'b0;
    lane_used      = 1'b0;
    lane_failed    = 1'b0;
    lane_fail_step = '0;
    for (int g = 0; g < LANES; g++)
      if (lane_index == 8'(g)) begin
        lane_read      = lane_word[g];
        lane_ok        = lane_valid[g];
        lane_used      = used[g];
        lane_failed    = failed[g];
        lane_fail_step = fail_step[g];
      end
  end

  always_comb begin
    read_value = '0;
    case (reg_addr)
      A_ID:         read_value = ID;
      A_CTRL:       read_value = {22'd0, idle_request, half_request, drv_en, prbs_order, hold, 1'b0};
      A_STATUS:     read_value = {2'd0, remap_valid, remap_lane, 2'd0, fail_lane_valid, fail_lane,
                                  6'd0, clock_ok, link_active, status, state};
      A_TRAIN_TIME: read_value = train_time;
      A_CLOCK:      read_value = {23'd0, clock_pass, clock_count};
      A_FAILED:     read_value = 32'(failed);
      A_VALID:      read_value = 32'(lane_valid);
      A_WORDS:      read_value = word_count;
      A_SNAP:       read_value = {31'd0, snap_valid};
      A_PRODUCT:    read_value = {15'd0, spare_failed, product_failed};
      A_CAL:        read_value = {cal_timeout, 4'd0, cal_discard, 3'd0, cal_decisions};
      A_EYE:        read_value = {12'd0, pi_step, lock_words, eye_discard, eye_words};
      A_CHECK:      read_value = {16'd0, check_words};
      A_WAIT:       read_value = {sb_wait, bias_wait};
      A_TO_CLOCK:   read_value = {16'd0, timeout_clock};
      A_TO_CAL:     read_value = {16'd0, timeout_cal};
      A_TO_TRAIN:   read_value = {16'd0, timeout_train};
      A_TO_ALIGN:   read_value = {16'd0, timeout_align};
      A_TO_DESKEW:  read_value = {16'd0, timeout_deskew};
      A_TO_CHECK:   read_value = {16'd0, timeout_check};
      A_IDLE:       read_value = {16'd0, idle_blocks};
      default:
        if (reg_addr >= A_LANE0 && lane_index < 8'(LANES))
          case (bank_word)
            4'd0:       read_value = {12'd0, lane_fail_step, 1'b0, lane_used, lane_failed, lane_ok,
                                      lane_ok ? lane_read[11:0] : 12'd0};
            4'd4, 4'd5: read_value = snap_valid ? lane_read : 32'd0;
            4'd6, 4'd7: read_value = 32'd0;
            default:    read_value = lane_ok ? lane_read : 32'd0;
          endcase
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata      <= '0;
      restart        <= 1'b0;
      hold           <= 1'b0;
      prbs_order     <= 2'd0;
      drv_en         <= 4'hF;
      half_request   <= 1'b0;
      idle_request   <= 1'b0;
      idle_blocks    <= 16'd0;
      cal_decisions  <= 5'd16;
      cal_discard    <= 4'd8;
      cal_timeout    <= 16'd512;
      eye_words      <= 8'd32;
      eye_discard    <= 4'd8;
      lock_words     <= 4'd8;
      pi_step        <= 4'd1;
      check_words    <= 16'd512;
      bias_wait      <= 16'd20;
      sb_wait        <= 16'd6;
      timeout_clock  <= 16'd1000;
      timeout_cal    <= 16'd200;
      timeout_train  <= 16'd1000;
      timeout_align  <= 16'd200;
      timeout_deskew <= 16'd50;
      timeout_check  <= 16'd200;
      snap_toggle    <= 1'b0;
      sb_to_tx       <= 16'h7800;
    end else begin
      reg_rdata <= read_value;
      restart   <= reg_we && reg_addr == A_CTRL && reg_wdata[0];
      if (snap_request || (reg_we && reg_addr == A_SNAP && reg_wdata[0]))
        snap_toggle <= !snap_toggle;
      sb_to_tx <= {half_mode, drv_en, remap_valid, remap_lane, prbs_order, sb_cmd};
      if (reg_we)
        case (reg_addr)
          A_CTRL: begin
            hold         <= reg_wdata[1];
            prbs_order   <= reg_wdata[3:2];
            drv_en       <= reg_wdata[7:4];
            half_request <= reg_wdata[8];
            idle_request <= reg_wdata[9];
          end
          A_CAL: begin
            cal_decisions <= reg_wdata[4:0];
            cal_discard   <= reg_wdata[11:8];
            cal_timeout   <= reg_wdata[31:16];
          end
          A_EYE: begin
            eye_words   <= reg_wdata[7:0];
            eye_discard <= reg_wdata[11:8];
            lock_words  <= reg_wdata[15:12];
            pi_step     <= reg_wdata[19:16];
          end
          A_CHECK:      check_words    <= reg_wdata[15:0];
          A_WAIT: begin
            bias_wait <= reg_wdata[15:0];
            sb_wait   <= reg_wdata[31:16];
          end
          A_TO_CLOCK:   timeout_clock  <= reg_wdata[15:0];
          A_TO_CAL:     timeout_cal    <= reg_wdata[15:0];
          A_TO_TRAIN:   timeout_train  <= reg_wdata[15:0];
          A_TO_ALIGN:   timeout_align  <= reg_wdata[15:0];
          A_TO_DESKEW:  timeout_deskew <= reg_wdata[15:0];
          A_TO_CHECK:   timeout_check  <= reg_wdata[15:0];
          A_IDLE:       idle_blocks    <= reg_wdata[15:0];
          default: ;
        endcase
    end
endmodule
