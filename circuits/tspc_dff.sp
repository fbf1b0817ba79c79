* TSPC flip-flop, inverting

.subckt tspc_dff clk d qb vdd vss

* Follow d while clk is low
NP_d a d vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NP_clk1 x clk a vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NN_d x d vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay

* Evaluate on the rising edge
NP_clk2 y clk vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NN_x y x b vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NN_clk2 b clk vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay

* Drive the inverted output
NP_y qb y vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NN_clk3 qb clk c vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay
NN_y c y vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, lvt for a short clock-to-output delay

* Load local wires
C_a a vss {0.15f*wire}
C_x x vss {0.15f*wire}
C_y y vss {0.15f*wire}
C_b b vss {0.15f*wire}
C_c c vss {0.15f*wire}

.ends tspc_dff
