* Area test netlist with a transistor that has no fin count

.subckt block a y vdd vss
Np y a vdd vdd pmos_rvt
Nn y a vss vss nmos_rvt nfin=1
.ends block
