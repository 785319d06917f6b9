* phase_src: bench element standing in for the RX multiphase generator (not a circuit of the design).
.subckt phase_src ckrx p0 p45 p90 p135 n0 n45 n90 n135 vdd vss params: skew=0 tbase=20p rel=1 vcmp=5m
.param tfil=13.09p tau=7.8p
Bc c vss v=v(ckrx,vss)-0.5*v(vdd,vss)
Rs0 c a0 {50*rscale}
Rs1 c a1 {50*rscale}
Rs2 c a2 {50*rscale}
Rs3 c a3 {50*rscale}
T0 a0 vss d0 vss z0={50*rscale} td={tbase+skew-tfil} rel={rel}
T1 a1 vss d1 vss z0={50*rscale} td={tbase+skew-tfil+15.625p} rel={rel}
T2 a2 vss d2 vss z0={50*rscale} td={tbase+skew-tfil+31.25p} rel={rel}
T3 a3 vss d3 vss z0={50*rscale} td={tbase+skew-tfil+46.875p} rel={rel}
Rt0 d0 vss {50*rscale}
Rt1 d1 vss {50*rscale}
Rt2 d2 vss {50*rscale}
Rt3 d3 vss {50*rscale}
Xp0 d0 x_p0 vdd vss phase_src_edge params: pol=1 tau={tau} vcmp={vcmp}
Xp45 d1 x_p45 vdd vss phase_src_edge params: pol=1 tau={tau} vcmp={vcmp}
Xp90 d2 x_p90 vdd vss phase_src_edge params: pol=1 tau={tau} vcmp={vcmp}
Xp135 d3 x_p135 vdd vss phase_src_edge params: pol=1 tau={tau} vcmp={vcmp}
Xn0 d0 x_n0 vdd vss phase_src_edge params: pol=-1 tau={tau} vcmp={vcmp}
Xn45 d1 x_n45 vdd vss phase_src_edge params: pol=-1 tau={tau} vcmp={vcmp}
Xn90 d2 x_n90 vdd vss phase_src_edge params: pol=-1 tau={tau} vcmp={vcmp}
Xn135 d3 x_n135 vdd vss phase_src_edge params: pol=-1 tau={tau} vcmp={vcmp}
Ro_p0 x_p0 p0 {100*rscale}
Ro_p45 x_p45 p45 {100*rscale}
Ro_p90 x_p90 p90 {100*rscale}
Ro_p135 x_p135 p135 {100*rscale}
Ro_n0 x_n0 n0 {100*rscale}
Ro_n45 x_n45 n45 {100*rscale}
Ro_n90 x_n90 n90 {100*rscale}
Ro_n135 x_n135 n135 {100*rscale}
.ends phase_src

* one restored edge: comparator, two-pole fixed filter, buffered to the ideal source node x
.subckt phase_src_edge d x vdd vss params: pol=1 tau=7.8p vcmp=5m
Bh h vss v=v(vdd,vss)*(0.5+0.5*tanh({pol}*v(d,vss)/{vcmp}))
G1 vss f1 h f1 {cscale/1k}
C1 f1 vss {tau/1k*cscale}
G2 vss f2 f1 f2 {cscale/1k}
C2 f2 vss {tau/1k*cscale}
Ex x vss f2 vss 1
.ends phase_src_edge

* bench bias current: ideal source of ibias in parallel with a finite output resistance rout,
* from vdd into iref (a PMOS current source's output model); iref = ibias + (vdd - v(iref))/rout
.subckt bias_src iref vdd vss params: ibias=20u rout=50k
Ib vdd iref DC {ibias}
Rb vdd iref {rout*rscale}
.ends bias_src
