* tx_drv: unterminated pad driver, pre-driver and four equal segments

* one output segment with its own gate drivers (private)
.subckt tx_drv_seg apn en pad vdd vss
* enable inverter
Nei_n enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static enable inverter, minimum
Nei_p enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static enable inverter, minimum
* px = NOR(apn, enb): a while enabled, low while disabled
Npx_p1 pxs enb vdd vdd pmos_lvt l=20n nfin=11 delvtrand={agauss(0,mm,1)} $ series enable device, same as its partner
Npx_p2 px apn pxs vdd pmos_lvt l=20n nfin=11 delvtrand={agauss(0,mm,1)} $ series pair: px rise turns the pull-up on, fan-out 3 into 34 fins
Npx_n1 px apn vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ px fall turns the pull-up off
Npx_n2 px enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ holds px low when disabled, static
* nx = NAND(apn, en): a while enabled, high while disabled
Nnx_n1 nx apn nxs vss nmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ series pair: nx fall turns the pull-down on, fan-out 3 into 30 fins
Nnx_n2 nxs en vss vss nmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ series enable device, same as its partner
Nnx_p1 nx apn vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ nx rise turns the pull-down off
Nnx_p2 nx en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ holds nx high when disabled, static
* output gate drivers: plain inverters hold pg and ng against the pad's kick through Cgd
Npg_p pg px vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ pull-up off, and holds it off while disabled
Npg_n pg px vss vss nmos_lvt l=20n nfin=18 delvtrand={agauss(0,mm,1)} $ pull-up on: fan-out 4 into 130 fins
Nng_p ng nx vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm,1)} $ pull-down on: fan-out 3.5 into 106 fins
Nng_n ng nx vss vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0,mm,1)} $ pull-down off, and holds it off while disabled
* output devices, sized on the launch into the line
Nout_p pad pg vdd vdd pmos_lvt l=20n nfin=130 delvtrand={agauss(0,mm,1)} $ four on at slow: 32 ohm launch from the rail into 40 ohm
Nout_n pad ng vss vss nmos_lvt l=20n nfin=106 delvtrand={agauss(0,mm,1)} $ launch matched to the pull-up at slow (27 ohm)
* wire loads
Cw_enb enb vss {0.15f*wire*cscale}
Cw_pxs pxs vss {0.15f*wire*cscale}
Cw_px px vss {0.15f*wire*cscale}
Cw_nxs nxs vss {0.15f*wire*cscale}
Cw_nx nx vss {0.15f*wire*cscale}
Cw_pg pg vss {0.15f*wire*cscale}
Cw_ng ng vss {0.15f*wire*cscale}
.ends tx_drv_seg

.subckt tx_drv a en0 en1 en2 en3 park pad vdd vss
* park inverter
Npk_n parkb park vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static park inverter, minimum
Npk_p parkb park vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ static park inverter, minimum
* apn0 = NAND(a, parkb)
Na_p1 apn0 a vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm,1)} $ data pull-up; input load kept at ser8's 9 fins
Na_p2 apn0 parkb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ park pull-up, static
Na_n1 apn0 a aps vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ series pair, 5 fins to match the pull-up
Na_n2 aps parkb vss vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm,1)} $ series park device, same as its partner
* two inverters: apn into the eight segment gates (116 fins)
Nb1_p ap apn0 vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,mm,1)} $ fan-out 2 from the NAND
Nb1_n ap apn0 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mm,1)} $ fan-out 2 from the NAND
Nb2_p apn ap vdd vdd pmos_lvt l=20n nfin=30 delvtrand={agauss(0,mm,1)} $ fan-out 3 into 55 fins
Nb2_n apn ap vss vss nmos_lvt l=20n nfin=25 delvtrand={agauss(0,mm,1)} $ fan-out 3 into 55 fins
* four equal segments
Xs0 apn en0 pad vdd vss tx_drv_seg
Xs1 apn en1 pad vdd vss tx_drv_seg
Xs2 apn en2 pad vdd vss tx_drv_seg
Xs3 apn en3 pad vdd vss tx_drv_seg
* wire loads
Cw_parkb parkb vss {0.15f*wire*cscale}
Cw_apn0 apn0 vss {0.15f*wire*cscale}
Cw_aps aps vss {0.15f*wire*cscale}
Cw_ap ap vss {0.15f*wire*cscale}
Cw_apn apn vss {0.15f*wire*cscale}
.ends tx_drv
