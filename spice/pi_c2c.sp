* pi_c2c: CML to CMOS converter with a glitch-free clock gate

.subckt pi_c2c ip in en ck ckb ckt ckbt vdd vss
* AC coupling and self-biased input inverters
Cc1 ip a1 {20f*cscale} $ coupling: about 5x the inverter gate, so 80 % of the swing reaches a1
Cc2 in a2 {20f*cscale} $ matched to Cc1
Rf1 a1 b1 {20k*rscale} $ self-bias at the trip point; with Cc a high-pass corner far below 8 GHz, settles in about 1 ns
Rf2 a2 b2 {20k*rscale} $ matched to Rf1
NP1 b1 a1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ input inverter: P:N 3:2 balances the lvt drives so rise and fall match
N1 b1 a1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ input inverter pull-down
NP2 b2 a2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched to NP1
N2 b2 a2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ matched to N1
* weak cross-coupling ties b1 and b2 into complements
NPX1 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ weak cross-couple: a third of the input inverter, aligns the two phases without latching
NX1 b2 b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ weak cross-couple pull-down
NPX2 b1 b2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ matched to NPX1
NX2 b1 b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ matched to NX1
* restoring inverters: c1 in phase with ip, c2 with in
NP3 c1 b1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ restoring inverter: drives the gate (NAND, latch); 4:3 for balanced edges
N3 c1 b1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ restoring inverter pull-down
NP4 c2 b2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ matched to NP3
N4 c2 b2 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched to N3
* ungated taps: ckt in phase with ck (from c2), ckbt with ckb (from c1)
NPT1 ckt c2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ tap: 2 fins give 7 ps edges into a free div2's clock pins at slow (1 fin gave 12 ps)
NT1 ckt c2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ tap pull-down: 2 fins, 5 ps falls at slow
NPT2 ckbt c1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ matched to NPT1, so c1 and c2 carry one load and the duty holds
NT2 ckbt c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ matched to NT1
* enable latch, transparent while c1 is low (c2 high)
NL1 en c2 l vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ latch input gate: the keeper is off while it conducts, so a minimum gate writes l
NPL1 en c1 l vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ latch input gate, pmos half
NPL2 enlb l vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ latch inverter: minimum
NL2 enlb l vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ latch inverter pull-down
NPL3 l c2 lkp vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on only while the latch holds (c2 low): a ratioed keeper held l at 0.31 V against the retime flop at slow
NPL5 lkp enlb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device, minimum
NL3 l c1 lkn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper, on only while the latch holds (c1 high)
NL5 lkn enlb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ keeper data device, minimum
NPL4 enl enlb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ enl for the NAND: minimum
NL4 enl enlb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ enl pull-down
* output gates: ck = NOR(c2, enlb), ckb = NAND(c1, enl)
NPO1 ox c2 vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ NOR pull-up, series pair: 9 fins set ck's rise against NO1's fall for a 62.5 ps high time (tuned at typ)
NPO2 ck enlb ox vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ NOR pull-up, enable side: matched to NPO1 (static during a run)
NO1 ck c2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ NOR pull-down: ck fall; 4 fins with the 9-fin series pull-up balance the duty into the 4 fF load
NO2 ck enlb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ NOR pull-down, enable side: holds ck low in idle
NPA1 ckb c1 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ NAND pull-up: ckb rise; 5 fins against the 6-fin series pull-down balance ckb's duty
NPA2 ckb enl vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ NAND pull-up, enable side: holds ckb high in idle
NA1 ckb c1 ax vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ NAND pull-down, series pair: 2x for balanced fall
NA2 ax enl vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ NAND pull-down, enable side
* wire loads
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
Cw_b2 b2 vss {0.15f*wire*cscale}
Cw_c1 c1 vss {0.15f*wire*cscale}
Cw_c2 c2 vss {0.15f*wire*cscale}
Cw_l l vss {0.15f*wire*cscale}
Cw_lkp lkp vss {0.15f*wire*cscale}
Cw_lkn lkn vss {0.15f*wire*cscale}
Cw_enlb enlb vss {0.15f*wire*cscale}
Cw_enl enl vss {0.15f*wire*cscale}
Cw_ox ox vss {0.15f*wire*cscale}
Cw_ax ax vss {0.15f*wire*cscale}
.ends pi_c2c
