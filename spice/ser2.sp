* ser2: latch-and-mux 2:1 serialiser, static CMOS

* static latch, transparent while c is high: x <- d, xb = NOT x (private)
.subckt ser2_lat d c cb x xb vdd vss
Nt_n d c x vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate: writes x in a fraction of the 62.5 ps half period at slow
Nt_p d cb x vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate, matched to the nmos half
Ni_n xb x vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the next stage's gate (about 1.5 fF)
Ni_p xb x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos
Nk_n1 x cb kn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while c low; minimum so the gate wins
Nk_n2 kn xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Nk_p1 x c kp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while c low
Nk_p2 kp xb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Cw_kn kn vss {0.15f*wire*cscale}
Cw_kp kp vss {0.15f*wire*cscale}
.ends ser2_lat

.subckt ser2 d0 d1 ck ckb q vdd vss
* d0 path: flop, capture on ck rising, and an inverter behind it
Xm0 d0 ckb ck m0 m0b vdd vss ser2_lat
Xs0 m0b ck ckb s0 s0b vdd vss ser2_lat
Nd0_n s0i s0b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ behind the flop, so a level-2 capture waits for no inverter; 2 fins drive the mux's 6
Nd0_p s0i s0b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos, as the latch inverters
* d1 path: flop and half-cycle latch, transparent while ck low
Xm1 d1 ckb ck m1 m1b vdd vss ser2_lat
Xs1 m1b ck ckb s1 s1b vdd vss ser2_lat
Xl1 s1b ckb ck l1 l1b vdd vss ser2_lat
* mux: s0i while ck low, l1b while ck high
Nma_pd tap s0i vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ data device of the ck-low branch, 3 fins for a fast mx edge
Nma_pc mx ck tap vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ clock device next to mx, on while ck low; 4 fins set the duty (q rise = ck fall)
Nma_nc mx ckb tan vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ clock device next to mx, on while ck low
Nma_nd tan s0i vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ data device, stack matched to the pmos side
Nmb_pd tbp l1b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ data device of the ck-high branch, same as the ck-low one
Nmb_pc mx ckb tbp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ clock device next to mx, on while ck high; 4 fins as its twin
Nmb_nc mx ck tbn vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ clock device next to mx, on while ck high
Nmb_nd tbn l1b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ data device, stack matched to the pmos side
* output buffer
Nb1_n mxb mx vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ first buffer stage, fan-out of about 3 to the last one
Nb1_p mxb mx vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ ratio set for equal rise and fall at q (duty)
Nb2_n q mxb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ drives tx_drv's input or the next ser2 (a few fF)
Nb2_p q mxb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ ratio set for equal rise and fall at q (duty)
* wire loads
Cw_s0i s0i vss {0.15f*wire*cscale}
Cw_m0 m0 vss {0.15f*wire*cscale}
Cw_m0b m0b vss {0.15f*wire*cscale}
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s0b s0b vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m1b m1b vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s1b s1b vss {0.15f*wire*cscale}
Cw_l1 l1 vss {0.15f*wire*cscale}
Cw_l1b l1b vss {0.15f*wire*cscale}
Cw_tap tap vss {0.15f*wire*cscale}
Cw_tan tan vss {0.15f*wire*cscale}
Cw_tbp tbp vss {0.15f*wire*cscale}
Cw_tbn tbn vss {0.15f*wire*cscale}
Cw_mx mx vss {0.15f*wire*cscale}
Cw_mxb mxb vss {0.15f*wire*cscale}
.ends ser2
