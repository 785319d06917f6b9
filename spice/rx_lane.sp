* rx_lane: half-rate receiver of one lane (hierarchy)

.subckt rx_lane in ref cks cksb en cal te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6
+ q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck2b vdd vss
* slicers and the even slicer's retime latch
Xse in ref cks cal te0 te1 te2 te3 te4 te5 te6 se seb vdd vss rx_slicer $ even slicer, CKS rising
Xso in ref cksb cal to0 to1 to2 to3 to4 to5 to6 so sob vdd vss rx_slicer $ odd slicer, CKSB rising
Xre se cksb cks ser vdd vss rx_demux2_lat $ retimes the even decision while CKSB is high
* dividers, 8 to 4 to 2 GHz
Xdiv4 cks cksb en vss ck4 ck4b vdd vss div2 $ 8 -> 4 GHz, toggles on CKS rising
Xdiv2 ck4 ck4b en vss ck2 ck2b vdd vss div2 $ 4 -> 2 GHz, toggles on ck4 rising
* demultiplexers, level 1 on ck4 falling
Xe1 ser ck4b ck4 e0 e1 vdd vss rx_demux2 $ even level 1, retimes on ck4 falling
Xo1 so ck4b ck4 o0 o1 vdd vss rx_demux2 $ odd level 1, retimes on ck4 falling
* level 2 on ck2 rising, so q0..q7 are stable at ck2 falling (DR-1)
* The even slicer fills q0, q2, q4 and q6.
Xe2a e0 ck2 ck2b q0 q4 vdd vss rx_demux2 $ even level 2, retimes on ck2 rising
Xe2b e1 ck2 ck2b q2 q6 vdd vss rx_demux2 $ even level 2
Xo2a o0 ck2 ck2b q1 q5 vdd vss rx_demux2 $ odd level 2
Xo2b o1 ck2 ck2b q3 q7 vdd vss rx_demux2 $ odd level 2
* wire loads
Cw_se se vss {0.15f*wire*cscale}
Cw_seb seb vss {0.15f*wire*cscale}
Cw_so so vss {0.15f*wire*cscale}
Cw_sob sob vss {0.15f*wire*cscale}
Cw_ser ser vss {0.15f*wire*cscale}
Cw_ck4 ck4 vss {0.15f*wire*cscale}
Cw_ck4b ck4b vss {0.15f*wire*cscale}
Cw_e0 e0 vss {0.15f*wire*cscale}
Cw_e1 e1 vss {0.15f*wire*cscale}
Cw_o0 o0 vss {0.15f*wire*cscale}
Cw_o1 o1 vss {0.15f*wire*cscale}
.ends rx_lane
