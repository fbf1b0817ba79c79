* Output clock buffer

.subckt outbuf clk clk_en clk_out vdd vss

* gate the input with clk_en
* clk_en sits at the bottom of the stack and is sized up, so the clk devices and the clk load stay near their ungated size.
Np1 mid clk vdd vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ sized against the stack so rise and fall of mid match
Np3 mid clk_en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds mid high, and clk_out low, while clk_en is low
Nn1 mid clk ms vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, together about one 3-fin device
Nn3 ms clk_en vss vss nmos_rvt nfin=12 delvtrand={mismatch*agauss(0,0.01/sqrt(12),1)} $ static gate, wide so the stack stays fast

* drive the 20 fF load
Np2 clk_out mid vdd vdd pmos_rvt nfin=18 delvtrand={mismatch*agauss(0,0.01/sqrt(18),1)} $ sized against Nn2 so rise and fall into 20 fF match within 1 ps at tt
Nn2 clk_out mid vss vss nmos_rvt nfin=14 delvtrand={mismatch*agauss(0,0.01/sqrt(14),1)} $ about 32 ps edges into 20 fF

* add local wire load
Cw_mid mid vss {0.15f*wire}
Cw_ms ms vss {0.15f*wire}

.ends outbuf
