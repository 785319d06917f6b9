* rx_slicer: StrongARM comparator with NAND SR latch, input transmission gate and offset trim.
* Ports: in ref ck cal t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
* - ck low: StrongARM resets (xa, xb, dp, dn precharged high); the SR latch holds q/qb.
* - ck rising: evaluates; q = 1 when in > ref (after trim), q = 0 otherwise; q/qb settle about
*   25 to 40 ps after ck rising and hold until the next decision.
* - cal = 1: the series gate from in opens and the pair's input gate gp is tied to ref, so the
*   pad (in) is never loaded by ref (DR-8).  cal = 0: normal use.
* - trim: t6 is the sign, t5..t0 the binary magnitude m.  t6 = 1 adds m units of current (slvt
*   devices gated at ref) to the in side, which moves the trip point (in - ref at which q flips)
*   negative; t6 = 0 adds them to the ref side and moves it positive.
.subckt rx_slicer in ref ck cal t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
* control inverters
Ncali calb cal vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the 28-fin gates of the input gate; static
Npcali calb cal vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ as above
Nsgni t6b t6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static sign inverter, minimum
Npsgni t6b t6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static sign inverter, minimum
* series input gate (<= 300 ohm at mid-rail at slow: 28 + 28 slvt fins) and its dummy on ref
Nsin in calb gp vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ input gate n half; 28 fins for <= 300 ohm at slow, mid-rail
Npsin in cal gp vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ input gate p half; 28 fins, as above
Nsrf ref vdd gn vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ dummy gate on ref, always on, matches the input gate's R and C
Npsrf ref vss gn vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ dummy gate p half, matched
* calibration tie of the pair's gate to ref, and its matched copy on the ref side
Nscl ref cal gp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ cal tie, DC only: small
Npscl ref calb gp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ cal tie p half, small
Nscr ref cal gn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ copy on gn so both gates see the same load
Npscr ref calb gn vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ copy p half
* StrongARM
Ntail tl ck vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,mm,1)} $ tail switch: 12 fins set integration current and speed
N1 dp gp tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ input pair, slvt for gm at a 0.35 V common mode; 16 fins set the trim LSB
N2 dn gn tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ input pair, matched
N3 xa xb dp vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ regeneration nmos, half the pair's width
N4 xb xa dn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ regeneration nmos, matched
Np5 xa xb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ regeneration pmos, restores the high side
Np6 xb xa vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ regeneration pmos, matched
Np7 xa ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ output precharge, resets within a 62 ps half period at slow
Np8 xb ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ output precharge, matched
Np9 dp ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ internal precharge removes memory of the last decision
Np10 dn ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ internal precharge, matched
* offset trim banks: per bit k and side, magnitude switch (top), sign switch and a slvt device
* gated by ref in series, all 2^k fins.  The trim devices' gates sit on ref, not on the pair's
* gates, so they add no capacitance to the sampled node gp (aperture) and none to gn; the magnitude switch sits on top so that both sides load
* dp and dn alike at code 0 and nearly alike at any code
Ntba0 dp t0 as0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 magnitude switch on top: at code 0 no trim node loads dp or dn; 1 fins
Ntsa0 as0 t6 ab0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 sign switch, below the magnitude switch; 1 fins to scale with its bit
Ntta0 ab0 ref tl vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 1 fins
Ntbb0 dn t0 bs0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 magnitude switch on top: at code 0 no trim node loads dp or dn; 1 fins
Ntsb0 bs0 t6b bb0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 sign switch, below the magnitude switch; 1 fins to scale with its bit
Nttb0 bb0 ref tl vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 1 fins
Ntba1 dp t1 as1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 magnitude switch on top: at code 0 no trim node loads dp or dn; 2 fins
Ntsa1 as1 t6 ab1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 sign switch, below the magnitude switch; 2 fins to scale with its bit
Ntta1 ab1 ref tl vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 2 fins
Ntbb1 dn t1 bs1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 magnitude switch on top: at code 0 no trim node loads dp or dn; 2 fins
Ntsb1 bs1 t6b bb1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 sign switch, below the magnitude switch; 2 fins to scale with its bit
Nttb1 bb1 ref tl vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 2 fins
Ntba2 dp t2 as2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 magnitude switch on top: at code 0 no trim node loads dp or dn; 4 fins
Ntsa2 as2 t6 ab2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 sign switch, below the magnitude switch; 4 fins to scale with its bit
Ntta2 ab2 ref tl vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 4 fins
Ntbb2 dn t2 bs2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 magnitude switch on top: at code 0 no trim node loads dp or dn; 4 fins
Ntsb2 bs2 t6b bb2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 sign switch, below the magnitude switch; 4 fins to scale with its bit
Nttb2 bb2 ref tl vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 4 fins
Ntba3 dp t3 as3 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 magnitude switch on top: at code 0 no trim node loads dp or dn; 8 fins
Ntsa3 as3 t6 ab3 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 sign switch, below the magnitude switch; 8 fins to scale with its bit
Ntta3 ab3 ref tl vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 8 fins
Ntbb3 dn t3 bs3 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 magnitude switch on top: at code 0 no trim node loads dp or dn; 8 fins
Ntsb3 bs3 t6b bb3 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 sign switch, below the magnitude switch; 8 fins to scale with its bit
Nttb3 bb3 ref tl vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 3 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 8 fins
Ntba4 dp t4 as4 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 magnitude switch on top: at code 0 no trim node loads dp or dn; 16 fins
Ntsa4 as4 t6 ab4 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 sign switch, below the magnitude switch; 16 fins to scale with its bit
Ntta4 ab4 ref tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 16 fins
Ntbb4 dn t4 bs4 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 magnitude switch on top: at code 0 no trim node loads dp or dn; 16 fins
Ntsb4 bs4 t6b bb4 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 sign switch, below the magnitude switch; 16 fins to scale with its bit
Nttb4 bb4 ref tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 16 fins
Ntba5 dp t5 as5 vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 magnitude switch on top: at code 0 no trim node loads dp or dn; 32 fins
Ntsa5 as5 t6 ab5 vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 sign switch, below the magnitude switch; 32 fins to scale with its bit
Ntta5 ab5 ref tl vss nmos_slvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 32 fins
Ntbb5 dn t5 bs5 vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 magnitude switch on top: at code 0 no trim node loads dp or dn; 32 fins
Ntsb5 bs5 t6b bb5 vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 sign switch, below the magnitude switch; 32 fins to scale with its bit
Nttb5 bb5 ref tl vss nmos_slvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 trim device: slvt at the pair's common mode (gate on ref), so its current tracks the pair's; 32 fins
* NAND SR latch: xa low sets q, xb low resets q; both high (reset phase) holds
Npsr1a q xa vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ set pull-up, 3 fins to drive the retime latch or demultiplexer
Npsr1b q qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ hold pull-up
Nsr1a q xa sr1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ late input (xa) on top, next to the output
Nsr1b sr1 qb vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ series nmos of the NAND
Npsr2a qb xb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched half
Npsr2b qb q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ hold pull-up
Nsr2a qb xb sr2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ late input on top
Nsr2b sr2 q vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ series nmos of the NAND
* wire loads of the local nets
Cw_calb calb vss {0.15f*wire*cscale}
Cw_t6b t6b vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_tl tl vss {0.15f*wire*cscale}
Cw_dp dp vss {0.15f*wire*cscale}
Cw_dn dn vss {0.15f*wire*cscale}
Cw_xa xa vss {0.15f*wire*cscale}
Cw_xb xb vss {0.15f*wire*cscale}
Cw_sr1 sr1 vss {0.15f*wire*cscale}
Cw_sr2 sr2 vss {0.15f*wire*cscale}
Cw_as0 as0 vss {0.15f*wire*cscale}
Cw_ab0 ab0 vss {0.15f*wire*cscale}
Cw_bs0 bs0 vss {0.15f*wire*cscale}
Cw_bb0 bb0 vss {0.15f*wire*cscale}
Cw_as1 as1 vss {0.15f*wire*cscale}
Cw_ab1 ab1 vss {0.15f*wire*cscale}
Cw_bs1 bs1 vss {0.15f*wire*cscale}
Cw_bb1 bb1 vss {0.15f*wire*cscale}
Cw_as2 as2 vss {0.15f*wire*cscale}
Cw_ab2 ab2 vss {0.15f*wire*cscale}
Cw_bs2 bs2 vss {0.15f*wire*cscale}
Cw_bb2 bb2 vss {0.15f*wire*cscale}
Cw_as3 as3 vss {0.15f*wire*cscale}
Cw_ab3 ab3 vss {0.15f*wire*cscale}
Cw_bs3 bs3 vss {0.15f*wire*cscale}
Cw_bb3 bb3 vss {0.15f*wire*cscale}
Cw_as4 as4 vss {0.15f*wire*cscale}
Cw_ab4 ab4 vss {0.15f*wire*cscale}
Cw_bs4 bs4 vss {0.15f*wire*cscale}
Cw_bb4 bb4 vss {0.15f*wire*cscale}
Cw_as5 as5 vss {0.15f*wire*cscale}
Cw_ab5 ab5 vss {0.15f*wire*cscale}
Cw_bs5 bs5 vss {0.15f*wire*cscale}
Cw_bb5 bb5 vss {0.15f*wire*cscale}
.ends rx_slicer
