* ser8: 8:1 serialiser tree (hierarchy: instances and the wire loads of the nets it creates).
*
* Ports: d0 d1 d2 d3 d4 d5 d6 d7 ck ckb en q ck2 ck2b vdd vss
*   ck, ckb  8 GHz clock pair; en to both dividers (low freezes them, see div2)
*   q        16 Gb/s serial output: d0 first in time, d7 last
*   ck2,ck2b the 2 GHz clock: d[7:0] are captured on ck2 rising; change them on ck2 falling
*
* Clocks: xdiv4 (div2 on ck/ckb) gives ck4/ck4b, xdiv2 (div2 on ck4/ck4b) gives ck2/ck2b; each
* divider toggles on the rising edge of its input clock.
* Levels (a ser2 captures on the rising edge of its ck pin and sends d0 while ck is low, d1 high):
*   level 1 (2 GHz, ck pin = ck2):  captures the word on ck2 rising; its outputs a0..a3 change on
*                                  both ck2 edges, i.e. just after ck4 rising.
*   level 2 (4 GHz, ck pin = ck4b): captures a0..a3 on ck4 falling, half a 4 GHz period after the
*                                  ck4 rising edge that launched them; b0, b1 change on both ck4
*                                  edges, i.e. just after ck rising.
*   level 3 (8 GHz, ck pin = ck):   captures b0, b1 on ck rising, one 8 GHz period (= half a ck4
*                                  period) after the ck rising edge that launched them through
*                                  xdiv4 and level 2; q changes on both ck edges.
* Bit order: the tree interleaves bit-reversed, so level 1 pairs (d0,d4) (d2,d6) (d1,d5) (d3,d7).

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb en q ck2 ck2b vdd vss
Xdiv4 ck ckb en ck4 ck4b vdd vss div2
Xdiv2 ck4 ck4b en ck2 ck2b vdd vss div2
* level 1: 2 GHz
Xl1a d0 d4 ck2 ck2b a0 vdd vss ser2
Xl1b d2 d6 ck2 ck2b a1 vdd vss ser2
Xl1c d1 d5 ck2 ck2b a2 vdd vss ser2
Xl1d d3 d7 ck2 ck2b a3 vdd vss ser2
* level 2: 4 GHz, capturing on ck4 falling
Xl2a a0 a1 ck4b ck4 b0 vdd vss ser2
Xl2b a2 a3 ck4b ck4 b1 vdd vss ser2
* level 3: 8 GHz, capturing on ck rising
Xl3 b0 b1 ck ckb q vdd vss ser2
* wire loads of the nets created here (ports are loaded by the parent)
Cw_ck4 ck4 vss {0.15f*wire*cscale}
Cw_ck4b ck4b vss {0.15f*wire*cscale}
Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
.ends ser8
