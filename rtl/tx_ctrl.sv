`timescale 1ps/1fs
// TX end of the sideband, on the free-running word clock beside the TX clock gate. The bus is
// taken through two flops and accepted once it has read the same for four word clocks. The
// accepted command picks each physical lane's word (PRBS, framing word, one marker word) on the
// gated word clock, and parks unused lanes. The word count starts at the marker. An idle command
// stops the gated clock at the next block end and the first other command (the wake) restarts it
// at the block end after that, with the drivers parked inside the pause and the word pipeline left
// as it stands.
module tx_ctrl #(
  parameter int LANES = 17,
  parameter int BLOCK = 256
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   wclk,
  input  logic                   wrst_n,
  input  logic [15:0]            sb_from_rx,
  input  logic [LANES-1:0][15:0] prbs_word,
  output logic [1:0]             order,
  output logic                   remap_valid,
  output logic [4:0]             remap_lane,
  output logic [LANES-1:0][15:0] word,
  output logic [LANES-1:0]       park,
  output logic [LANES-1:0][3:0]  drv_en,
  output logic                   ck_en,
  output logic                   half
);
  localparam logic [2:0] CMD_PARK = 3'd0, CMD_PRBS = 3'd1, CMD_FRAME = 3'd2, CMD_MARKER = 3'd3,
                         CMD_ACTIVE = 3'd4, CMD_IDLE = 3'd5;
  localparam logic [15:0] FRAME  = 16'h00FF;
  localparam logic [15:0] MARKER = 16'h5A3C;
  localparam logic [15:0] SB_RESET = 16'h7800;
  localparam int BLOCK_BITS = $clog2(BLOCK);

  typedef enum logic [1:0] {I_RUN, I_ARMED, I_PAUSED, I_WAKING} idle_t;

  logic [15:0] sb_sync, sb_last;
  logic [1:0]  same_count;
  logic [15:0] sb;
  logic [2:0]  cmd, cmd_last;
  logic [3:0]  strength;
  logic        send_marker, idle_go, idle_park;
  idle_t       idle_state;
  logic [31:0] count, count_next, stop_at, restart_at;

  function automatic logic [31:0] block_end(input logic [31-BLOCK_BITS:0] index);
    return {index + 1'b1, BLOCK_BITS'(0)};
  endfunction

  sync2 #(.WIDTH(16)) u_sb_sync (.clk(clk), .rst_n(rst_n), .d(sb_from_rx), .q(sb_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sb_last    <= SB_RESET;
      same_count <= '0;
      sb         <= SB_RESET;
      cmd_last   <= CMD_PARK;
    end else begin
      sb_last  <= sb_sync;
      cmd_last <= cmd;
      if (sb_sync != sb_last) begin
        same_count <= '0;
      end else if (same_count != 2'd3) begin
        same_count <= same_count + 2'd1;
      end else begin
        sb <= sb_sync;
      end
    end

  assign cmd         = sb[2:0];
  assign order       = sb[4:3];
  assign remap_lane  = sb[9:5];
  assign remap_valid = sb[10];
  assign strength    = sb[14:11];
  assign half        = sb[15];
  assign send_marker = (cmd == CMD_MARKER) && (cmd_last != CMD_MARKER);
  assign idle_go     = (cmd == CMD_IDLE) && (cmd_last != CMD_IDLE);
  assign count_next  = count + 32'd1;

  // Word count, gate enable and idle park. Each acts one word after its block end, because
  // tx_gear holds each word for one word before it is sent.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      stop_at    <= '0;
      restart_at <= '0;
      idle_state <= I_RUN;
      idle_park  <= 1'b0;
      ck_en      <= 1'b1;
    end else begin
      count <= send_marker ? 32'd0 : count_next;
      case (idle_state)
        I_RUN:
          if (idle_go) begin
            stop_at    <= block_end(count_next[31:BLOCK_BITS]);
            idle_state <= I_ARMED;
          end
        I_ARMED:
          if (count_next == stop_at + 32'd1) begin
            ck_en      <= 1'b0;
            idle_state <= I_PAUSED;
          end
        I_PAUSED: begin
          if (count_next == stop_at + 32'd2)
            idle_park <= 1'b1;
          if (cmd != CMD_IDLE) begin
            restart_at <= block_end(count_next[31:BLOCK_BITS]);
            idle_state <= I_WAKING;
          end
        end
        default: begin
          if (count_next == stop_at + 32'd2)
            idle_park <= 1'b1;
          if (count_next == restart_at)
            idle_park <= 1'b0;
          if (count_next == restart_at + 32'd1) begin
            ck_en      <= 1'b1;
            idle_state <= I_RUN;
          end
        end
      endcase
    end

  for (genvar p = 0; p < LANES; p++) begin : g_lane
    logic parked;

    assign parked = !(cmd == CMD_PRBS || cmd == CMD_FRAME || cmd == CMD_MARKER || cmd == CMD_ACTIVE ||
                      cmd == CMD_IDLE) ||
                    (remap_valid && remap_lane == 5'(p)) ||
                    ((cmd == CMD_ACTIVE || cmd == CMD_IDLE) && !remap_valid && p == LANES - 1);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        park[p]   <= 1'b1;
        drv_en[p] <= SB_RESET[14:11];
      end else begin
        park[p]   <= parked || idle_park;
        drv_en[p] <= strength;
      end

    // word pipeline on the gated clock, which runs in step with clk
    always_ff @(posedge wclk or negedge wrst_n)
      if (!wrst_n)
        word[p] <= '0;
      else if (parked)
        word[p] <= '0;
      else if (cmd == CMD_FRAME)
        word[p] <= FRAME;
      else if (send_marker)
        word[p] <= MARKER;
      else
        word[p] <= prbs_word[p];
  end
endmodule
