* div2: static divide-by-two, true-complement outputs, glitch-free enable, preset

.subckt div2 ck ckb en rst q qb vdd vss

* enable latch, transparent while ck low
Nen_tn en ckb enx vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ en is slow: a minimum input gate
Nen_tp en ck enx vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum, pairs with the nmos gate
Nen_in enlb enx vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ drives the NOR input and the keeper only
Nen_ip enlb enx vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum, settles in the ck-low half
Nen_kn1 enx ck enk_n vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck high; weak so the input gate wins
Nen_kn2 enk_n enlb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device, minimum
Nen_kp1 enx ckb enk_p vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while ck high
Nen_kp2 enk_p enlb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device, minimum
Nen_on enl enlb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ drives the NAND input and the keeper
Nen_op enl enlb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum, not on the clock path

* clock gate: gckb = NAND(ck, enl), gck = NOR(ckb, enlb)
Ngb_p1 gckb ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ gckb rise on ck fall; sized to match the gck fall
Ngb_p2 gckb enl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static enable input, minimum
Ngb_n1 gckb ck gbs vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ series pair: gckb fall on ck rise, 4 fins to keep up with one device
Ngb_n2 gbs enl vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ series enable device, same size as its partner
Ng_p1 gck ckb gps vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ series pair: gck rise on ckb fall, pmos and stack need 5 fins
Ng_p2 gps enlb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ series enable device, same size as its partner
Ng_n1 gck ckb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ gck fall on ckb rise; single device
Ng_n2 gck enlb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ holds gck low when disabled, static

* master latch, transparent while gck low (mst <- slv)
Nm_tn slv gckb mst vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate: 2 fins to write mst inside a 48 ps half period at slow
Nm_tp slv gck mst vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate, matched to the nmos half
Nm_in mstb mst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the slave gate and the keeper
Nm_ip mstb mst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos
Nm_kn1 mst gck mkn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while gck high; minimum so the gate wins
Nm_kn2 mkn mstb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Nm_kp1 mst gckb mkp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while gck high
Nm_kp2 mkp mstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device

* slave latch, transparent while gck high (slv <- mstb)
Ns_tn mstb gck slv vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate: 2 fins, the toggle path's first stage
Ns_tp mstb gckb slv vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input gate, matched to the nmos half
Ns_in slvb slv vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the q buffer and the keeper
Ns_ip slvb slv vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ balanced with the nmos
Ns_kn1 slv gckb skn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while gck low; minimum so the gate wins
Ns_kn2 skn slvb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device
Ns_kp1 slv gck skp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on while gck low
Ns_kp2 skp slvb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device

* preset to q = 0 while en holds gck low: the master follows the slave
Ns_rst slv rst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ 2 fins beat the two 1-fin keeper pmos in series

* output inverters
Nq_n q slvb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ drives a ser2 column plus the next divider (~5 fF)
Nq_p q slvb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ pmos a little weaker per fin: 5 fins for equal edges
Nqb_n qb slv vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ same load as q
Nqb_p qb slv vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ same as the q pmos

* wire loads
Cw_enx enx vss {0.15f*wire*cscale}
Cw_enlb enlb vss {0.15f*wire*cscale}
Cw_enl enl vss {0.15f*wire*cscale}
Cw_enk_n enk_n vss {0.15f*wire*cscale}
Cw_enk_p enk_p vss {0.15f*wire*cscale}
Cw_gckb gckb vss {0.15f*wire*cscale}
Cw_gck gck vss {0.15f*wire*cscale}
Cw_gbs gbs vss {0.15f*wire*cscale}
Cw_gps gps vss {0.15f*wire*cscale}
Cw_mst mst vss {0.15f*wire*cscale}
Cw_mstb mstb vss {0.15f*wire*cscale}
Cw_mkn mkn vss {0.15f*wire*cscale}
Cw_mkp mkp vss {0.15f*wire*cscale}
Cw_slv slv vss {0.15f*wire*cscale}
Cw_slvb slvb vss {0.15f*wire*cscale}
Cw_skn skn vss {0.15f*wire*cscale}
Cw_skp skp vss {0.15f*wire*cscale}
.ends div2
