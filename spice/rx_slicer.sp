* rx_slicer: StrongARM comparator with NAND SR latch, series input gate and offset trim
.subckt rx_slicer in ref ck cal t0 t1 t2 t3 t4 t5 t6 q qb vdd vss
* control inverters
Ncali calb cal vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ drives the 28-fin gates of the input gate, the dummy and the ties; static
Npcali calb cal vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ as above
Nsgni t6b t6 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ sign inverter; 4 fins hold the 128-fin rail gate against coupling from ts
Npsgni t6b t6 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ as above
Nsgnp t6p t6b vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ second inverter: both rails see the same driver, so both signs step alike
Npsgnp t6p t6b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ as above
Nckbi ckb ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ reset-phase enable of the trim keeper; minimum to keep the clock load low
Npckbi ckb ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ as above
* series input gate and its dummy on ref
Nsin in calb gp vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ input gate n half; 28 fins for <= 300 ohm at slow, mid-rail
Npsin in cal gp vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ input gate p half; 28 fins, as above
Nsrf ref calb gn vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ dummy gate on ref, open in cal like the input gate; matches its R and C
Npsrf ref cal gn vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ dummy gate p half, matched
* calibration tie of the pair's gate to ref, and its matched copy on the ref side
Nscl ref cal gp vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ cal tie: 28 fins like the input gate, so kickback moves gp as in use
Npscl ref calb gp vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ cal tie p half, as above
Nscr ref cal gn vss nmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ gn's tie in cal, matched to gp's, while the dummy is open
Npscr ref calb gn vdd pmos_slvt l=20n nfin=28 delvtrand={agauss(0,mm,1)} $ copy p half
* StrongARM
Ntail tl ck vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,mm,1)} $ tail switch: 24 fins for clock-to-q at slow and a pair in strong inversion
N1 dp gp tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ input pair, slvt for gm at a 0.35 V common mode; 16 fins match clk_rx's input load
N2 dn gn tl vss nmos_slvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ input pair, matched
N3 xa xb dp vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ regeneration nmos, half the pair's width
N4 xb xa dn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ regeneration nmos, matched
Np5 xa xb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ regeneration pmos, restores the high side
Np6 xb xa vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ regeneration pmos, matched
Np7 xa ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ output precharge, resets within a 62 ps half period at slow
Np8 xb ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ output precharge, matched
Np9 dp ck vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ 5 fins restore dp fully in reset at slow; a weaker one leaves memory
Np10 dn ck vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ as above, matched
* buffers between the StrongARM and the SR latch
Nb1a ya xa vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ skewed high (1n/3p) to switch early on xa falling
Npb1a ya xa vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ as above; the latch's state-dependent load no longer reaches xa
Nb2a za ya vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ skewed low (3n/2p) for ya rising; drives the NAND input
Npb2a za ya vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ as above
Nb1b yb xb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ matched to Nb1a
Npb1b yb xb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched to Npb1a
Nb2b zb yb vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched to Nb2a
Npb2b zb yb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ matched to Npb2a
* NAND SR latch: za low sets q, zb low resets q; both high (reset phase) holds
Npsr1a q za vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ set pull-up, 3 fins to drive the retime latch or demultiplexer
Npsr1b q qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ hold pull-up
Nsr1a q za sr1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ late input (za) on top, next to the output
Nsr1b sr1 qb vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ series nmos of the NAND
Npsr2a qb zb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ matched half
Npsr2b qb q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ hold pull-up
Nsr2a qb zb sr2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ late input on top
Nsr2b sr2 q vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ series nmos of the NAND
* trim current: its own clocked sink, a keeper and the park rail
Ntt ts ck vss vss nmos_slvt l=20n nfin=18 delvtrand={agauss(0,mm,1)} $ trim sink: its current over 63 unit fins sets the LSB
Nkpe vdd ckb kp vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,mm,1)} $ keeper enable, reset phase only
Nkp kp ref ts vss nmos_slvt l=20n nfin=48 delvtrand={agauss(0,mm,1)} $ keeper: lifts ts to the units' threshold early in reset, so the units stop drawing on dp and dn
Nppk pk ck vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ park rail precharge, restores pk fully every reset
* sign rails: ra feeds the in-side units, rb the ref-side units; the unused rail sits on pk
Nra ra t6p ts vss nmos_lvt l=20n nfin=128 delvtrand={agauss(0,mm,1)} $ 128 fins: its drop at full scale would weaken the small bits most
Npra ra t6p pk vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ parks ra while t6 = 0
Nrb rb t6b ts vss nmos_lvt l=20n nfin=128 delvtrand={agauss(0,mm,1)} $ matched to Nra
Nprb rb t6b pk vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ parks rb while t6 = 1
Nfd vdd ref ts vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ fixed dump on the sink, lvt: it takes a larger share at slow than at fast, which keeps the slow trim short of runaway
Nbs bd t6p ts vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,mm,1)} $ extra dump switch, on the ts side like the rails, so no floating node hangs on ts while t6 = 0
Nbu vdd ref bd vss nmos_slvt l=20n nfin=36 delvtrand={agauss(0,mm,1)} $ extra dump while t6 = 1: the in side's trip runs away sooner, so its units get less current
* trim banks, bit k: units of 2^k fins on dp (in side), dn (ref side) and vdd (dump), gates on ref;
* a unit conducts when its source reaches ts through the rail, and sits deep off on pk otherwise
Ntbi0 tb0 t0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 inverter, static
Nptbi0 tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 inverter, static
Ntpi0 tp0 tb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 buffer: the switches see the slicer's own drive
Nptpi0 tp0 tb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 buffer
Nua0 dp ref sa0 vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 in-side unit; 1 fins, slvt like the pair so the step tracks gm
Nsa0 sa0 tp0 ra vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 0 switch to ra; 3 fins, above its unit's, so the node's wire load slows it no more than bit 5
Npa0 sa0 tp0 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 park, small: only holds the source high
Nub0 dn ref sb0 vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 ref-side unit, matched
Nsb0 sb0 tp0 rb vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 0 switch to rb, as Nsa0
Npb0 sb0 tp0 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 park
Nud0 vdd ref sd0 vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 dump unit: keeps 63 fins on ts at every code
Nsd0 sd0 tb0 ts vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 0 dump switch, as Nsa0
Npd0 sd0 tb0 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 0 dump park
Ntbi1 tb1 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 inverter, static
Nptbi1 tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 inverter, static
Ntpi1 tp1 tb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 buffer: the switches see the slicer's own drive
Nptpi1 tp1 tb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 buffer
Nua1 dp ref sa1 vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 in-side unit; 2 fins, slvt like the pair so the step tracks gm
Nsa1 sa1 tp1 ra vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 1 switch to ra; 3 fins, above its unit's, so the node's wire load slows it no more than bit 5
Npa1 sa1 tp1 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 park, small: only holds the source high
Nub1 dn ref sb1 vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 ref-side unit, matched
Nsb1 sb1 tp1 rb vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 1 switch to rb, as Nsa1
Npb1 sb1 tp1 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 park
Nud1 vdd ref sd1 vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 1 dump unit: keeps 63 fins on ts at every code
Nsd1 sd1 tb1 ts vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm,1)} $ bit 1 dump switch, as Nsa1
Npd1 sd1 tb1 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 1 dump park
Ntbi2 tb2 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 inverter, static
Nptbi2 tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 inverter, static
Ntpi2 tp2 tb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 buffer: the switches see the slicer's own drive
Nptpi2 tp2 tb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 buffer
Nua2 dp ref sa2 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 in-side unit; 4 fins, slvt like the pair so the step tracks gm
Nsa2 sa2 tp2 ra vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ bit 2 switch to ra; 5 fins, above its unit's, so the node's wire load slows it no more than bit 5
Npa2 sa2 tp2 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 park, small: only holds the source high
Nub2 dn ref sb2 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 ref-side unit, matched
Nsb2 sb2 tp2 rb vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ bit 2 switch to rb, as Nsa2
Npb2 sb2 tp2 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 park
Nud2 vdd ref sd2 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 2 dump unit: keeps 63 fins on ts at every code
Nsd2 sd2 tb2 ts vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ bit 2 dump switch, as Nsa2
Npd2 sd2 tb2 pk vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 2 dump park
Ntbi3 tb3 t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 3 inverter, static
Nptbi3 tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 3 inverter, static
Ntpi3 tp3 tb3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 3 buffer: the switches see the slicer's own drive
Nptpi3 tp3 tb3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 3 buffer
Nua3a dp ref sa3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 3 in-side unit, cell 1 of 2: 4-fin cells average the mismatch like a unit-element array
Nua3b dp ref sa3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 2, as above
Nsa3 sa3 tp3 ra vss nmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ bit 3 switch to ra; 9 fins, above its unit's, so the node's wire load slows it no more than bit 5
Npa3 sa3 tp3 pk vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 3 park, small: only holds the source high
Nub3a dn ref sb3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 3 ref-side unit, cell 1 of 2: 4-fin cells average the mismatch like a unit-element array
Nub3b dn ref sb3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 2, as above
Nsb3 sb3 tp3 rb vss nmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ bit 3 switch to rb, as Nsa3
Npb3 sb3 tp3 pk vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 3 park
Nud3a vdd ref sd3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 3 dump unit, cell 1 of 2: 4-fin cells average the mismatch like a unit-element array
Nud3b vdd ref sd3 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 2, as above
Nsd3 sd3 tb3 ts vss nmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ bit 3 dump switch, as Nsa3
Npd3 sd3 tb3 pk vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 3 dump park
Ntbi4 tb4 t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 4 inverter, static
Nptbi4 tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ bit 4 inverter, static
Ntpi4 tp4 tb4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 4 buffer: the switches see the slicer's own drive
Nptpi4 tp4 tb4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 4 buffer
Nua4a dp ref sa4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 in-side unit, cell 1 of 4: 4-fin cells average the mismatch like a unit-element array
Nua4b dp ref sa4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 4, as above
Nua4c dp ref sa4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 4, as above
Nua4d dp ref sa4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 4, as above
Nsa4 sa4 tp4 ra vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 switch to ra, as large as its unit
Npa4 sa4 tp4 pk vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 park, small: only holds the source high
Nub4a dn ref sb4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 ref-side unit, cell 1 of 4: 4-fin cells average the mismatch like a unit-element array
Nub4b dn ref sb4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 4, as above
Nub4c dn ref sb4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 4, as above
Nub4d dn ref sb4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 4, as above
Nsb4 sb4 tp4 rb vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 switch to rb, as Nsa4
Npb4 sb4 tp4 pk vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 park
Nud4a vdd ref sd4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 dump unit, cell 1 of 4: 4-fin cells average the mismatch like a unit-element array
Nud4b vdd ref sd4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 4, as above
Nud4c vdd ref sd4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 4, as above
Nud4d vdd ref sd4 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 4, as above
Nsd4 sd4 tb4 ts vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ bit 4 dump switch, as Nsa4
Npd4 sd4 tb4 pk vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 4 dump park
Ntbi5 tb5 t5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 5 inverter, static
Nptbi5 tb5 t5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm,1)} $ bit 5 inverter, static
Ntpi5 tp5 tb5 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 5 buffer: the switches see the slicer's own drive
Nptpi5 tp5 tb5 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 5 buffer
Nua5a dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 5 in-side unit, cell 1 of 8: 4-fin cells average the mismatch like a unit-element array
Nua5b dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 8, as above
Nua5c dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 8, as above
Nua5d dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 8, as above
Nua5e dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 5 of 8, as above
Nua5f dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 6 of 8, as above
Nua5g dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 7 of 8, as above
Nua5h dp ref sa5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 8 of 8, as above
Nsa5 sa5 tp5 ra vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 switch to ra, as large as its unit
Npa5 sa5 tp5 pk vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 5 park, small: only holds the source high
Nub5a dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 5 ref-side unit, cell 1 of 8: 4-fin cells average the mismatch like a unit-element array
Nub5b dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 8, as above
Nub5c dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 8, as above
Nub5d dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 8, as above
Nub5e dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 5 of 8, as above
Nub5f dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 6 of 8, as above
Nub5g dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 7 of 8, as above
Nub5h dn ref sb5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 8 of 8, as above
Nsb5 sb5 tp5 rb vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 switch to rb
Npb5 sb5 tp5 pk vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 5 park
Nud5a vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ bit 5 dump unit, cell 1 of 8: 4-fin cells average the mismatch like a unit-element array
Nud5b vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 2 of 8, as above
Nud5c vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 3 of 8, as above
Nud5d vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 4 of 8, as above
Nud5e vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 5 of 8, as above
Nud5f vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 6 of 8, as above
Nud5g vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 7 of 8, as above
Nud5h vdd ref sd5 vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ cell 8 of 8, as above
Nsd5 sd5 tb5 ts vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ bit 5 dump switch
Npd5 sd5 tb5 pk vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ bit 5 dump park
* wire loads of the local nets
Cw_calb calb vss {0.15f*wire*cscale}
Cw_t6b t6b vss {0.15f*wire*cscale}
Cw_t6p t6p vss {0.15f*wire*cscale}
Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_tl tl vss {0.15f*wire*cscale}
Cw_dp dp vss {0.15f*wire*cscale}
Cw_dn dn vss {0.15f*wire*cscale}
Cw_xa xa vss {0.15f*wire*cscale}
Cw_xb xb vss {0.15f*wire*cscale}
Cw_ya ya vss {0.15f*wire*cscale}
Cw_yb yb vss {0.15f*wire*cscale}
Cw_za za vss {0.15f*wire*cscale}
Cw_zb zb vss {0.15f*wire*cscale}
Cw_sr1 sr1 vss {0.15f*wire*cscale}
Cw_sr2 sr2 vss {0.15f*wire*cscale}
Cw_ts ts vss {0.15f*wire*cscale}
Cw_kp kp vss {0.15f*wire*cscale}
Cw_pk pk vss {0.15f*wire*cscale}
Cw_ra ra vss {0.15f*wire*cscale}
Cw_rb rb vss {0.15f*wire*cscale}
Cw_bd bd vss {0.15f*wire*cscale}
Cw_tb0 tb0 vss {0.15f*wire*cscale}
Cw_tp0 tp0 vss {0.15f*wire*cscale}
Cw_sa0 sa0 vss {0.15f*wire*cscale}
Cw_sb0 sb0 vss {0.15f*wire*cscale}
Cw_sd0 sd0 vss {0.15f*wire*cscale}
Cw_tb1 tb1 vss {0.15f*wire*cscale}
Cw_tp1 tp1 vss {0.15f*wire*cscale}
Cw_sa1 sa1 vss {0.15f*wire*cscale}
Cw_sb1 sb1 vss {0.15f*wire*cscale}
Cw_sd1 sd1 vss {0.15f*wire*cscale}
Cw_tb2 tb2 vss {0.15f*wire*cscale}
Cw_tp2 tp2 vss {0.15f*wire*cscale}
Cw_sa2 sa2 vss {0.15f*wire*cscale}
Cw_sb2 sb2 vss {0.15f*wire*cscale}
Cw_sd2 sd2 vss {0.15f*wire*cscale}
Cw_tb3 tb3 vss {0.15f*wire*cscale}
Cw_tp3 tp3 vss {0.15f*wire*cscale}
Cw_sa3 sa3 vss {0.15f*wire*cscale}
Cw_sb3 sb3 vss {0.15f*wire*cscale}
Cw_sd3 sd3 vss {0.15f*wire*cscale}
Cw_tb4 tb4 vss {0.15f*wire*cscale}
Cw_tp4 tp4 vss {0.15f*wire*cscale}
Cw_sa4 sa4 vss {0.15f*wire*cscale}
Cw_sb4 sb4 vss {0.15f*wire*cscale}
Cw_sd4 sd4 vss {0.15f*wire*cscale}
Cw_tb5 tb5 vss {0.15f*wire*cscale}
Cw_tp5 tp5 vss {0.15f*wire*cscale}
Cw_sa5 sa5 vss {0.15f*wire*cscale}
Cw_sb5 sb5 vss {0.15f*wire*cscale}
Cw_sd5 sd5 vss {0.15f*wire*cscale}
.ends rx_slicer
