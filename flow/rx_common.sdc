# rx_common: constraints of the RX die's common part
source $::env(ONDREL_FLOW)/clocks.tcl

# ref_ck: the RX die's reference clock, 100 MHz (stands in for its PLL or sideband clock)
create_clock -name ref_ck -period 10000 [get_ports ref_ck]

# rx_wck: the common RX word clock, 1 GHz (CKRX / 8), unrelated to ref_ck. In half speed a
# ck_mux2 outside the block gives CKRX / 16 instead; the 1000 ps period covers its 2000 ps.
create_clock -name rx_wck -period 1000 [get_ports rx_wck]

# rx_wck8: clk_det's own CKRX / 8, taken ahead of the mux so it keeps counting in half speed
create_clock -name rx_wck8 -period 1000 [get_ports rx_wck8]
ondrel_propagate
ondrel_derate

ondrel_boundary

# register port and status, ref_ck
ondrel_in ref_ck 3000 0 [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
ondrel_out ref_ck 3000 0 [get_ports {reg_rdata[*] seq_state[*] seq_status[*] link_active bias_en
  rx_half sb_to_tx[*]}]

# Lane words go round the slices within one ref_ck cycle: reg_addr to read_addr here, read_addr
# to read_data in the slice, read_data to reg_rdata here. Each leg gets its share after reg_addr's
# 3000 ps outside, with 500 ps each way for the wires.
ondrel_out ref_ck 6000 0 [get_ports {read_addr[*]}]
ondrel_in ref_ck 6500 0 [get_ports {read_data[*]}]

# step command and settings to the slices
ondrel_out rx_wck 700 0 [get_ports {wck_rst_n go snap run_order[*] run_cal_decisions[*]
  run_cal_discard[*] run_cal_timeout[*] run_eye_words[*] run_eye_discard[*] run_lock_words[*]
  run_pi_step[*] run_check_words[*] mark_count[*] idle_ack chk_hold gate_req run_half fifo_clear}]

# Two paths go round the slices within one rx_wck cycle: cmd to lane_done and back, and
# mark_hit or latency to mark_first or lat_max and back. Each leg gets its share.
ondrel_out rx_wck 750 0 [get_ports {cmd[*]}]
ondrel_in rx_wck 650 0 [get_ports {lane_done[*]}]
ondrel_in rx_wck 250 0 [get_ports {mark_hit[*] marked[*] latency[*]}]
ondrel_out rx_wck 450 0 [get_ports {mark_first lat_max[*]}]

# lat_max is read by the slices only at the VERIFY command, words after the latencies settle
set_multicycle_path -setup 2 -through [get_ports {lat_max[*]}]
set_multicycle_path -hold 1 -through [get_ports {lat_max[*]}]

# lane results, held still by each slice while regs and seq read them on ref_ck
ondrel_in rx_wck 300 0 [get_ports {cal_status_even[*] cal_status_odd[*] eye_status[*]
  align_status[*] check_pass[*]}]

# ref_ck and rx_wck cross through two-flop synchronisers (Gray counters, toggles) and held
# registers; the bound keeps a Gray count within one rx_wck word.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks ref_ck] -to [get_clocks rx_wck]
set_max_delay -ignore_clock_latency 1000 -from [get_clocks rx_wck] -to [get_clocks ref_ck]
set_false_path -hold -from [get_clocks ref_ck] -to [get_clocks rx_wck]
set_false_path -hold -from [get_clocks rx_wck] -to [get_clocks ref_ck]

# clk_det's Gray count crosses from rx_wck8 to ref_ck the same way
set_max_delay -ignore_clock_latency 1000 -from [get_clocks rx_wck8] -to [get_clocks ref_ck]
set_max_delay -ignore_clock_latency 1000 -from [get_clocks ref_ck] -to [get_clocks rx_wck8]
set_false_path -hold -from [get_clocks rx_wck8] -to [get_clocks ref_ck]
set_false_path -hold -from [get_clocks ref_ck] -to [get_clocks rx_wck8]
# rx_wck8 and rx_wck meet only outside the block, through the mux
set_clock_groups -asynchronous -group rx_wck -group rx_wck8

# rst_n is asynchronous and released through the reset synchronisers
set_max_delay -ignore_clock_latency 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
