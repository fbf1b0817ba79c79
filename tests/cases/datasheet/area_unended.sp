* Area test netlist cut short

.subckt block a y vdd vss
Nn y a vss vss nmos_rvt nfin=1
