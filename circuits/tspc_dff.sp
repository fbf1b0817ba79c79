* TSPC flip-flop, inverting

.subckt tspc_dff clk d qb vdd vss

* input stage, transparent while clk is low
NP_d a d vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NP_clk1 x clk a vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NN_d x d vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* precharged middle stage
NP_clk2 y clk vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NN_x y x b vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NN_clk2 b clk vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* output stage
NP_y qb y vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NN_clk3 qb clk c vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
NN_y c y vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* wire load
C_a a vss {0.15f*wire}
C_x x vss {0.15f*wire}
C_y y vss {0.15f*wire}
C_b b vss {0.15f*wire}
C_c c vss {0.15f*wire}

.ends tspc_dff
