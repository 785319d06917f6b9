* ser8: 8:1 serialiser tree (hierarchy)

* d0 leaves first. d[7:0] are captured on ck2 rising, so they change on ck2 falling.
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb en rst q ck2 ck2b vdd vss
* dividers, each toggling on its input's rising edge
Xdiv4 ck ckb en rst ck4 ck4b vdd vss div2
Xdiv2 ck4 ck4b en rst ck2 ck2b vdd vss div2
* level 1 at 2 GHz, bit-reversed pairs
Xl1a d0 d4 ck2 ck2b a0 vdd vss ser2
Xl1b d2 d6 ck2 ck2b a1 vdd vss ser2
Xl1c d1 d5 ck2 ck2b a2 vdd vss ser2
Xl1d d3 d7 ck2 ck2b a3 vdd vss ser2
* level 2 at 4 GHz, capturing on ck4 falling
Xl2a a0 a1 ck4b ck4 b0 vdd vss ser2
Xl2b a2 a3 ck4b ck4 b1 vdd vss ser2
* level 3 at 8 GHz, capturing on ck rising one period after launch
Xl3 b0 b1 ck ckb q vdd vss ser2
* wire loads
Cw_ck4 ck4 vss {0.15f*wire*cscale}
Cw_ck4b ck4b vss {0.15f*wire*cscale}
Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
.ends ser8
