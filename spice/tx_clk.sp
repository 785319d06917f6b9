* tx_clk: the serialiser's root clock, its free-running twin, the TX reset and the gate's retime (hierarchy)

* The gated chain (tx_root, on vdd) comes first, so that its mismatch draws are those of a lane
* deck that holds tx_root alone at the same place. Everything else runs on vddf.
.subckt tx_clk ck ckb rst_n en half rck rckb fck2 rst_sync_n div_en div_rst vdd vddf vss
Xroot ck ckb enr half_r div_rst rck rckb vdd vss tx_root

* reset synchroniser on CK8T falling, cleared at once by the die's reset; the logic and the
* preset leave it one CK8T period before the dividers' enable
Xri rst_n rst_a vddf vss inv
Xs1 rst_n ckb ck rst_a s1 s1b vddf vss ck_dff
Xs2 s1 ckb ck rst_a rst_sync_n div_rst vddf vss ck_dff
Xs3 rst_sync_n ckb ck rst_a div_en s3b vddf vss ck_dff

* speed select, two flops on CK8T falling
Xh1 half ckb ck div_rst h1 h1b vddf vss ck_dff
Xh2 h1 ckb ck div_rst half_r h2b vddf vss ck_dff

* free-running chain of the same cells
XGF ckb ck vddf f8b f8 vddf vss ck_gate
XHF f8 f8b half_r div_rst fckh fckhb vddf vss div2
XMAF f8 fckh half_r froot vddf vss ck_mux2
XMBF f8b fckhb half_r frootb vddf vss ck_mux2
XF4 froot frootb div_en div_rst fck4 fck4b vddf vss div2
XF2 fck4 fck4b div_en div_rst fck2 fck2b vddf vss div2

* gate enable: fck4, two root edges, then CK8T (one more at half speed)
Xei en stop_in vddf vss inv
XP stop_in fck4 fck4b div_rst p1 p1b vddf vss ck_dff
XR1 p1 froot frootb div_rst r1 r1b vddf vss ck_dff
XR2 r1 froot frootb div_rst r2 r2b vddf vss ck_dff
XB0 r2 ck ckb div_rst b0 b0b vddf vss ck_dff
XBM r2 b0 half_r bm vddf vss ck_mux2
XB bm ck ckb div_rst stop enr vddf vss ck_dff

* wire loads
Cw_rst_a rst_a vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s1b s1b vss {0.15f*wire*cscale}
Cw_s3b s3b vss {0.15f*wire*cscale}
Cw_h1 h1 vss {0.15f*wire*cscale}
Cw_h1b h1b vss {0.15f*wire*cscale}
Cw_half_r half_r vss {0.15f*wire*cscale}
Cw_h2b h2b vss {0.15f*wire*cscale}
Cw_f8 f8 vss {0.15f*wire*cscale}
Cw_f8b f8b vss {0.15f*wire*cscale}
Cw_fckh fckh vss {0.15f*wire*cscale}
Cw_fckhb fckhb vss {0.15f*wire*cscale}
Cw_froot froot vss {0.15f*wire*cscale}
Cw_frootb frootb vss {0.15f*wire*cscale}
Cw_fck4 fck4 vss {0.15f*wire*cscale}
Cw_fck4b fck4b vss {0.15f*wire*cscale}
Cw_fck2b fck2b vss {0.15f*wire*cscale}
Cw_stop_in stop_in vss {0.15f*wire*cscale}
Cw_p1 p1 vss {0.15f*wire*cscale}
Cw_p1b p1b vss {0.15f*wire*cscale}
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r1b r1b vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_r2b r2b vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_b0b b0b vss {0.15f*wire*cscale}
Cw_bm bm vss {0.15f*wire*cscale}
Cw_stop stop vss {0.15f*wire*cscale}
Cw_enr enr vss {0.15f*wire*cscale}
.ends tx_clk
