`timescale 1ps/1fs
// One lane's idle gate. The shared gate request is delayed on rx_wck by 8 words less the lane's
// deskew delay, so that it keeps its place among the lane's own words, and then taken into the
// lane's free-running rx_fck2. Its rise closes the gate and starts a 16-cycle counter, and the gate
// opens only where the counter wraps with the request down, so it stays closed for a multiple of
// 16 rx_fck2 cycles (64 CKS cycles).
module lane_gate (
  input  logic       rx_wck,
  input  logic       wck_rst_n,
  input  logic       gate_req,
  input  logic [2:0] delay,
  input  logic       rx_fck2,
  input  logic       rst_n,
  output logic       cks_gate
);
  logic [6:0] req_line;
  logic       gate_lane, fck2_rst_n, req_sync, gate_open;
  logic [3:0] gate_count;

  always_ff @(posedge rx_wck or negedge wck_rst_n)
    if (!wck_rst_n) begin
      req_line  <= '0;
      gate_lane <= 1'b0;
    end else begin
      req_line  <= {req_line[5:0], gate_req};
      gate_lane <= (delay == 3'd7) ? gate_req : req_line[3'd6 - delay];
    end

  rst_sync u_fck2_rst (.clk(rx_fck2), .rst_n(rst_n), .rst_n_out(fck2_rst_n));
  sync2 u_gate_sync (.clk(rx_fck2), .rst_n(fck2_rst_n), .d(gate_lane), .q(req_sync));

  always_ff @(posedge rx_fck2 or negedge fck2_rst_n)
    if (!fck2_rst_n) begin
      gate_open  <= 1'b1;
      gate_count <= '0;
    end else if (gate_open) begin
      if (req_sync) begin
        gate_open  <= 1'b0;
        gate_count <= 4'd1;
      end
    end else begin
      gate_count <= gate_count + 4'd1;
      if (gate_count == 4'd0 && !req_sync)
        gate_open <= 1'b1;
    end

  assign cks_gate = gate_open;
endmodule
