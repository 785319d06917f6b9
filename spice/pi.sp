* pi: deskew phase interpolator (hierarchy)

* Connect vdd to a net of another name, because ngspice 45 replaces a node named like a .param
* by the parameter's value beyond an X line's 100th node, and pi has 151 ports.
.subckt pi p0 p45 p90 p135 n0 n45 n90 n135 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17 ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 ta32 ta33 ta34 ta35 ta36 ta37 ta38 ta39 ta40 ta41 ta42 ta43 ta44 ta45 ta46 ta47 ta48 ta49 ta50 ta51 ta52 ta53 ta54 ta55 ta56 ta57 ta58 ta59 ta60 ta61 ta62 ta63 sea soa tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 seb sob iref en hen half cks cksb ckt ckbt vdd vss
* subsets A (0/90, code c) and B (45/135, code c - 32)
XA p0 n0 p90 n90 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17 ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 ta32 ta33 ta34 ta35 ta36 ta37 ta38 ta39 ta40 ta41 ta42 ta43 ta44 ta45 ta46 ta47 ta48 ta49 ta50 ta51 ta52 ta53 ta54 ta55 ta56 ta57 ta58 ta59 ta60 ta61 ta62 ta63 sea soa aop aon nbias vdd vss pi_subset
XB p45 n45 p135 n135 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 seb sob bop bon nbias vdd vss pi_subset
* phase averaging, CMOS output, bias
XV aop aon bop bon vop von nbias vdd vss pi_avg
XC vop von en ckp ckpb ckt ckbt vdd vss pi_c2c
XI iref nbias vdd vss pi_bias
* half-speed divider (hen low freezes it) and the mode muxes to the slicers' clocks
XH ckp ckpb hen vss ckh ckhb vdd vss div2
XMA ckp ckh half cks vdd vss ck_mux2
XMB ckpb ckhb half cksb vdd vss ck_mux2
* wire loads
Cw_aop aop vss {0.15f*wire*cscale}
Cw_aon aon vss {0.15f*wire*cscale}
Cw_bop bop vss {0.15f*wire*cscale}
Cw_bon bon vss {0.15f*wire*cscale}
Cw_vop vop vss {0.15f*wire*cscale}
Cw_von von vss {0.15f*wire*cscale}
Cw_nbias nbias vss {0.15f*wire*cscale}
Cw_ckp ckp vss {0.15f*wire*cscale}
Cw_ckpb ckpb vss {0.15f*wire*cscale}
Cw_ckh ckh vss {0.15f*wire*cscale}
Cw_ckhb ckhb vss {0.15f*wire*cscale}
.ends pi
