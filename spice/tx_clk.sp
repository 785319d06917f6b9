* tx_clk: the serialiser's root clock, gated, and its half-speed mode (hierarchy)

.subckt tx_clk ck ckb en half rck rckb vdd vss
* glitch-free gate on CK8T, then CK8T/2 for half speed and the mode muxes
XG ck ckb en gck gckb vdd vss ck_gate
XH gck gckb half vss ckh ckhb vdd vss div2
XMA gck ckh half rck vdd vss ck_mux2
XMB gckb ckhb half rckb vdd vss ck_mux2
* wire loads
Cw_gck gck vss {0.15f*wire*cscale}
Cw_gckb gckb vss {0.15f*wire*cscale}
Cw_ckh ckh vss {0.15f*wire*cscale}
Cw_ckhb ckhb vss {0.15f*wire*cscale}
.ends tx_clk
