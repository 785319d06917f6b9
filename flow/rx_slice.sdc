# rx_slice: constraints of the RX die's per-lane slice
source $::env(ONDREL_FLOW)/clocks.tcl

# rx_ck2: the lane's 2 GHz from its demultiplexer dividers (CKS / 4)
create_clock -name rx_ck2 -period 500 [get_ports rx_ck2]

# rx_fck2: the lane's free-running 2 GHz from the divider pair on pi_c2c's ungated tap (CKS / 4 at
# both speeds), unrelated in phase to rx_ck2, which stops in an idle
create_clock -name rx_fck2 -period 500 [get_ports rx_fck2]

# lane_wck: the lane word clock, 1 GHz, rx_ck2 / 2 from rx_gear's toggle flop
ondrel_divided_clock lane_wck [get_ports rx_ck2] {u_gear.wck$_DFF_PN0_}
# rx_wck: the common RX word clock, 1 GHz (CKRX / 8), of unknown phase to the lane's clocks. In
# half speed it is CKRX / 16, and the lane clocks are halved too; the full-rate periods cover it.
create_clock -name rx_wck -period 1000 [get_ports rx_wck]
# ref_ck: rx_common's register clock, for the read-back that goes through the slice
create_clock -name ref_ck -period 10000
ondrel_propagate
ondrel_derate

ondrel_boundary

# rx_q: the demultiplexer launches on rx_ck2 rising; rx_gear takes it on the falling edge
ondrel_in rx_ck2 100 20 [get_ports {rx_q[*]}]

# step settings and reset from rx_common's registers
set from_common [get_ports {wck_rst_n go snap order[*] cal_decisions[*] cal_discard[*]
  cal_timeout[*] eye_words[*] eye_discard[*] lock_words[*] pi_step[*] check_words[*]
  mark_count[*] idle_ack chk_hold gate_req half fifo_clear}]
ondrel_in rx_wck 300 0 $from_common

# Two paths go round rx_common within one rx_wck cycle: cmd to lane_done and back, and
# mark_hit or latency to mark_first or lat_max and back. Each leg gets its share.
ondrel_in rx_wck 250 0 [get_ports {cmd[*]}]
ondrel_out rx_wck 450 0 [get_ports lane_done]
ondrel_out rx_wck 750 0 [get_ports {mark_hit marked latency[*]}]
ondrel_in rx_wck 650 0 [get_ports {mark_first lat_max[*]}]

# lat_max is read only at the VERIFY command, words after the latencies settle
set_multicycle_path -setup 2 -from [get_ports {lat_max[*]}]
set_multicycle_path -hold 1 -from [get_ports {lat_max[*]}]
set_multicycle_path -setup 2 -to [get_ports {marked latency[*]}]
set_multicycle_path -hold 1 -to [get_ports {marked latency[*]}]

# analog controls and results, held still while read
set held [get_ports {pi_ta[*] pi_tb[*] pi_sea pi_soa pi_seb pi_sob cks_en slc_cal
  slc_trim_e[*] slc_trim_o[*] cal_status_even[*] cal_status_odd[*] eye_status[*]
  align_status[*] check_pass read_data[*]}]
ondrel_out rx_wck 300 0 $held

# Register reads go round the slice within one ref_ck cycle (see rx_common's constraints):
# read_addr arrives 4500 ps into it and read_data must leave by 6000 ps. The held results reach
# read_data within the rx_wck bound above, so only the address path is timed on ref_ck.
set_input_delay -clock ref_ck -max 4500 [get_ports {read_addr[*]}]
set_input_delay -clock ref_ck -min 0 [get_ports {read_addr[*]}]
set_output_delay -clock ref_ck -max 4000 -add_delay [get_ports {read_data[*]}]
set_output_delay -clock ref_ck -min 0 -add_delay [get_ports {read_data[*]}]
set_false_path -from [get_clocks ref_ck] -to [get_clocks rx_wck]
set_false_path -from [get_clocks rx_wck] -to [get_clocks ref_ck]

# The lane clocks and rx_wck cross through the FIFO and the slip toggle. Only the FIFO's start
# flag and the toggle pass two-flop synchronisers; the FIFO's entries are read two to three words
# after they are written, so a bound of one word keeps every crossing path inside that distance.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks {rx_ck2 lane_wck}] -to [get_clocks rx_wck]
set_max_delay -ignore_clock_latency 1000 -from [get_clocks rx_wck] -to [get_clocks {rx_ck2 lane_wck}]
set_false_path -hold -from [get_clocks {rx_ck2 lane_wck}] -to [get_clocks rx_wck]
set_false_path -hold -from [get_clocks rx_wck] -to [get_clocks {rx_ck2 lane_wck}]

# The gate request crosses from rx_wck into rx_fck2 through a two-flop synchroniser.
set_max_delay -ignore_clock_latency 500 -from [get_clocks rx_wck] -to [get_clocks rx_fck2]
set_false_path -hold -from [get_clocks rx_wck] -to [get_clocks rx_fck2]

# cks_gate: the gate flop on rx_fck2 rising. The PI's retime flop takes it on the next rising
# edge of the free fck4, 250 ps less the fck2 divider's delay (46 ps at slow) after rx_fck2
# rises, so the path out gets 200 ps.
ondrel_out rx_fck2 300 0 [get_ports cks_gate]

# rst_n is asynchronous and released through rx_gear's and the gate's reset synchronisers
set_max_delay -ignore_clock_latency 500 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
