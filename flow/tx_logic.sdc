# tx_logic: constraints of the TX die's logic
source $::env(ONDREL_FLOW)/clocks.tcl

# tx_ck2: TX 2 GHz from ser8's divider chain (CK8T / 4), behind the root clock gate
create_clock -name tx_ck2 -period 500 [get_ports tx_ck2]

# tx_fck2: the free-running copy of the same dividers beside the gate. Both leave ser8 on the
# same CK8T edges and run in step whenever the gate is open, so the two are one family and are
# timed together.
create_clock -name tx_fck2 -period 500 [get_ports tx_fck2]

# tx_wck, tx_fwck: the word clocks, 1 GHz, each from its own toggle flop
ondrel_divided_clock tx_wck [get_ports tx_ck2] {u_tx_gear.wck$_DFF_PN0_}
ondrel_divided_clock tx_fwck [get_ports tx_fck2] {tx_fwck$_DFF_PN0_}
ondrel_propagate
ondrel_derate

ondrel_boundary

# tx_gear's held register takes each word on the tx_ck2 edge that starts the next one (its
# enable is the divider's state), so a word has one whole tx_wck period to reach it.
set_multicycle_path -setup -end 2 -from [get_clocks tx_wck] -to [get_clocks tx_ck2]
set_multicycle_path -hold -end 1 -from [get_clocks tx_wck] -to [get_clocks tx_ck2]

# tx_d: bytes to ser8, launched on tx_ck2 falling
ondrel_out tx_ck2 150 0 [get_ports {tx_d[*]}] -clock_fall

# driver enables, park and the speed select: static controls of tx_drv and ser8
ondrel_out tx_fwck 300 0 [get_ports {tx_drv_en[*] tx_park[*] tx_half}]

# tx_ck_en and tx_rst_n meet flops of tx_clk, whose clocks do not pass this block's tree, so their
# budgets count from the clocks at the ports.
# tx_ck_en: tx_clk's first retime flop takes it on fck4 two root periods after the fck4 edge that
# raised tx_fck2, so it has 250 ps less that divider (37 ps) and the flop's setup (26 ps) at slow
set_output_delay -clock tx_fck2 -max 315 [get_ports tx_ck_en]
set_output_delay -clock tx_fck2 -min 0 [get_ports tx_ck_en]

# tx_rst_n: released by tx_clk's synchroniser one CK8T period before both divider chains start,
# so its release leads their first rising edges at the ports by 221 ps at fast (bench tx_clk) and
# their first falling edges by 250 ps more; it is asserted asynchronously, with every clock held by
# the preset. The delay counts from a falling edge, 29 ps after it, so that tx_gear's flops on
# tx_ck2 falling are checked against the falling edge after the release, not the one before it.
set_input_delay -clock tx_fck2 -clock_fall -max 29 [get_ports tx_rst_n]
set_input_delay -clock tx_ck2 -clock_fall -max 29 -add_delay [get_ports tx_rst_n]
set_false_path -hold -from [get_ports tx_rst_n]

# The sideband is asynchronous, through two-flop synchronisers, so only a bound on its spread is
# kept.
set_max_delay -ignore_clock_latency 500 -from [get_ports {sb_from_rx[*]}]
set_false_path -hold -from [get_ports {sb_from_rx[*]}]
