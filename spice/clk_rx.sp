* clk_rx: forwarded-clock receiver, AC-coupled and self-biased, input load matched to a data lane

* slicer pair-node copy behind an input gate (private)
* The drain has a node of its own because drain, source and bulk all on vss leave the model's
* internal nodes singular at the operating point.
.subckt clk_rx_gload g vdd vss
Nd_in xd g vss vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ copy of the slicer's 16-fin input device (gate load)
Cw_xd xd vss {0.15f*wire*cscale}
.ends clk_rx_gload

.subckt clk_rx in en out vdd vss
* input gate 1 and the slicer-node copy (load only)
Ng1_n in vdd g1 vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's input gate, n half (28 fins), always on
Ng1_p in vss g1 vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's input gate, p half (28 fins), always on
Nc1_n vdd vss g1 vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's cal tie, 28 slvt fins; far end on vdd, so it is off by VDD/2 like the tie
Nc1_p vss vdd g1 vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the tie's p half, 28 slvt fins; far end on vss, off by VDD/2
Xl1 g1 vdd vss clk_rx_gload $ the slicer pair-node copy behind gate 1
* input gate 2 into the coupling capacitor
Ng2_n in vdd g2 vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's input gate, n half: matched delay to the slicer
Ng2_p in vss g2 vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's input gate, p half
Nc2_n vdd vss g2 vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the slicer's cal tie, as on g1
Nc2_p vss vdd g2 vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy of the tie's p half, as on g1
* AC coupling and the self-biased input inverter
Cc g2 x {0.7f*cscale} $ coupling: 0.7 fF loads g2 like the slicer's pair node; about 40 % of the swing reaches x
Rf x d {200k*rscale} $ self-bias from d, three inversions on: high-pass corner near 0.4 GHz, settles within 1 ns
Na_p b x ps vdd pmos_slvt l=20n nfin=7 delvtrand={agauss(0,mm,1)} $ input inverter; slvt pair tracks over the corners, 7:4 with the header centres the duty
Na_n b x vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ input inverter n; small, so x's own load stays low against Cc
Ncl x en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ en = 0: x to vdd, so Na_n holds b low; rvt keeps its leakage off x in use
Nsw ps enb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ en switch over the p half: 8 fins keep its drop small
Ne_n enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ en inverter, static
Ne_p enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ en inverter, static
* output: c = NOT b, d = NAND(c, en), out = NOT d
Nc_n c b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ first inverter, small: keeps b's load low
Nc_p c b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ first inverter, p equal to n for balanced edges
Nd_p1 d c vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ NAND pull-up on c
Nd_p2 d en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ NAND pull-up on en, static
Nd_n1 d c dn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ NAND series pair, twice the pull-up for balanced edges
Nd_n2 dn en vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ NAND series enable device, same as its partner
No_n out d vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ output inverter, drives the multiphase generator's input
No_p out d vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ output inverter, p equal to n for balanced edges
* wire loads
Cw_g1 g1 vss {0.15f*wire*cscale}
Cw_g2 g2 vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_ps ps vss {0.15f*wire*cscale}
Cw_enb enb vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}
Cw_c c vss {0.15f*wire*cscale}
Cw_d d vss {0.15f*wire*cscale}
Cw_dn dn vss {0.15f*wire*cscale}
.ends clk_rx
