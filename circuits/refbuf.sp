* Reference input buffer

.subckt refbuf ref_in ref vdd vss

* restore the input edge
Np1 mid ref_in vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ sharpens the 20 ps source edge, fanout near 3
Nn1 mid ref_in vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ sharpens the 20 ps source edge, fanout near 3

* drive the PFD, the TDC and the logic
Np2 ref mid vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ about 7 fins of gate plus 1 fF of wire
Nn2 ref mid vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ about 7 fins of gate plus 1 fF of wire

* add local wire load
Cw_mid mid vss {0.15f*wire}

.ends refbuf
