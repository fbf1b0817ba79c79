* Area test netlist

.subckt leaf a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2
Nn y a vss vss nmos_rvt nfin=1     $ one fin
.ends leaf

.subckt block a y vdd vss
x1 a m vdd vss leaf
x2 m y vdd vss leaf
Nbig y a vss vss nmos_lvt
+ nfin=4
C1 m vss {2f*cscale}
Cw_m m vss {0.15f*wire}
R1 a m {25k*rscale}
.ends block

.subckt top a y vdd vss
xb a y vdd vss block
.ends top
