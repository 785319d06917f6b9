* inv: static inverter for control levels

.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ a level into one or two flops' inputs or clears: minimum
Np y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm,1)} $ minimum, matched to the nmos
.ends inv
