* rx_fck: the lane's free-running clocks from pi_c2c's taps and the gate enable's retime (hierarchy)

.subckt rx_fck ckt ckbt gate fck2 en vdd vss
* free dividers, 8 to 4 to 2 GHz, never gated or preset
Xf4 ckt ckbt vdd vss fck4 fck4b vdd vss div2 $ toggles on every ckt rising edge
Xf2 fck4 fck4b vdd vss fck2 fck2b vdd vss div2 $ toggles on fck4 rising, gives the logic's rx_fck2
* retime of the logic's gate level on fck4 rising, into pi_c2c's gate latch
Xr gate fck4 fck4b vss en enb vdd vss ck_dff
* wire loads
Cw_fck4 fck4 vss {0.15f*wire*cscale}
Cw_fck4b fck4b vss {0.15f*wire*cscale}
Cw_fck2b fck2b vss {0.15f*wire*cscale}
Cw_enb enb vss {0.15f*wire*cscale}
.ends rx_fck
