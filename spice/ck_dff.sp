* ck_dff: static D flip-flop on the rising edge of ck, with a clear that acts while ck is low

.subckt ck_dff d ck ckb rst q qb vdd vss

* input inverter
Ni_n di d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ d is a logic level: a minimum gate
Ni_p di d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum, matched to the nmos

* master latch, transparent while ck low (mst <- di)
Nm_tn di ckb mst vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate as div2's: writes mst within a 48 ps half period at slow
Nm_tp di ck mst vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate, matched to the nmos half
Nm_in mstb mst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the slave gate and the keeper
Nm_ip mstb mst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos
Nm_kn1 mst ck mkn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck high; minimum so the gate wins
Nm_kn2 mkn mstb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Nm_kp1 mst ckb mkp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck high
Nm_kp2 mkp mstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device

* slave latch, transparent while ck high (slv <- mstb)
Ns_tn mstb ck slv vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate: 2 fins, the clock-to-q path
Ns_tp mstb ckb slv vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate, matched to the nmos half
Ns_in slvb slv vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the q buffer and the keeper
Ns_ip slvb slv vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos
Ns_kn1 slv ckb skn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck low; minimum so the gate wins
Ns_kn2 skn slvb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Ns_kp1 slv ck skp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck low
Ns_kp2 skp slvb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device

* clear: q = 0 while the slave holds
Ns_rst slv rst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ 2 fins beat the two 1-fin keeper pmos in series

* output inverters
Nq_n q slvb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives one gate latch's input (about 1 fF)
Nq_p q slvb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ as the nmos: the load is small and edges need not match
Nqb_n qb slv vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ complement for a local load only
Nqb_p qb slv vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum

* wire loads
Cw_di di vss {0.15f*wire*cscale}
Cw_mst mst vss {0.15f*wire*cscale}
Cw_mstb mstb vss {0.15f*wire*cscale}
Cw_mkn mkn vss {0.15f*wire*cscale}
Cw_mkp mkp vss {0.15f*wire*cscale}
Cw_slv slv vss {0.15f*wire*cscale}
Cw_slvb slvb vss {0.15f*wire*cscale}
Cw_skn skn vss {0.15f*wire*cscale}
Cw_skp skp vss {0.15f*wire*cscale}
.ends ck_dff
