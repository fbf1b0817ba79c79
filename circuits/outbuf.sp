* Output clock buffer

.subckt outbuf clk clk_out vdd vss

* buffer the input
Np1 mid clk vdd vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ one fin above the nmos to even out rise and fall
Nn1 mid clk vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ keeps the clk load near 7 fins of gate

* drive the 20 fF load
Np2 clk_out mid vdd vdd pmos_rvt nfin=18 delvtrand={mismatch*agauss(0,0.01/sqrt(18),1)} $ sized against Nn2 so rise and fall into 20 fF match within 1 ps at tt
Nn2 clk_out mid vss vss nmos_rvt nfin=14 delvtrand={mismatch*agauss(0,0.01/sqrt(14),1)} $ about 32 ps edges into 20 fF

* add local wire load
Cw_mid mid vss {0.15f*wire}

.ends outbuf
