* Output clock buffer

.subckt outbuf clk clk_en clk_out vdd vss

* latch clk_en while clk is low
* A single-clock dynamic latch, so clk_en reaches the gate only while clk is low and never cuts or starts a pulse part way.
Nlp1 ls clk_en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static input, minimum
Nlp2 lx clk ls vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum clk load
Nln1 lx clk_en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static input, minimum
Nlp3 lt lx vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nlp4 gate clk lt vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum clk load
Nln2 gate lx vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* gate the input
* The gate device sits at the bottom of the stack and is sized up, so the clk devices and the clk load stay near their ungated size.
Np1 mid clk vdd vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ sized against the stack so rise and fall of mid match
Np3 mid gate vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds mid high, and clk_out low, while the gate is low
Nn1 mid clk ms vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, together about one 3-fin device
Nn3 ms gate vss vss nmos_rvt nfin=12 delvtrand={mismatch*agauss(0,0.01/sqrt(12),1)} $ changes only while clk is low, wide so the stack stays fast

* drive the 20 fF load
Np2 clk_out mid vdd vdd pmos_rvt nfin=18 delvtrand={mismatch*agauss(0,0.01/sqrt(18),1)} $ sized against Nn2 so rise and fall into 20 fF match within 1 ps at tt
Nn2 clk_out mid vss vss nmos_rvt nfin=14 delvtrand={mismatch*agauss(0,0.01/sqrt(14),1)} $ about 32 ps edges into 20 fF

* add local wire load
Cw_ls ls vss {0.15f*wire}
Cw_lx lx vss {0.15f*wire}
Cw_lt lt vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_ms ms vss {0.15f*wire}

.ends outbuf
