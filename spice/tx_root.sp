* tx_root: the serialiser's gated root clock (hierarchy)

.subckt tx_root ck ckb en half rst rck rckb vdd vss
* gate on CK8T's complement, half-speed divider, mode muxes
XG ckb ck en g8b g8 vdd vss ck_gate
XH g8 g8b half rst ckh ckhb vdd vss div2
XMA g8 ckh half rck vdd vss ck_mux2
XMB g8b ckhb half rckb vdd vss ck_mux2
* wire loads
Cw_g8 g8 vss {0.15f*wire*cscale}
Cw_g8b g8b vss {0.15f*wire*cscale}
Cw_ckh ckh vss {0.15f*wire*cscale}
Cw_ckhb ckhb vss {0.15f*wire*cscale}
.ends tx_root
