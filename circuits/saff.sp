* Sense-amplifier flip-flop

.subckt saff clk inp inn q vdd vss

* Sense the inputs
NP_pre_s sb clk vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ precharge only
NP_pre_r rb clk vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ precharge only
NP_latch_s sb rb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ regeneration, light load on sb
NP_latch_r rb sb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ regeneration, light load on rb
NN_latch_s sb rb ds vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ regeneration
NN_latch_r rb sb dr vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ regeneration
NN_in_p ds inp tail vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ input pair, small kickback on the ring
NN_in_n dr inn tail vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ input pair, small kickback on the ring
NN_short ds vdd dr vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ always on, keeps the decision static while inputs move
NN_tail tail clk vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ fast evaluation

* Latch the decision
* The set devices drive q and qn straight from sb and rb, after Nikolic's improved SAFF,
* and only a weak NMOS pair holds the state while the amplifier precharges.
NP_set q sb vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ overpowers N_hold_q
NP_reset qn rb vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ overpowers N_hold_qn
NN_hold_q q qn vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak hold
NN_hold_qn qn q vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak hold

* Load local wires
C_sb sb vss {0.15f*wire}
C_rb rb vss {0.15f*wire}
C_ds ds vss {0.15f*wire}
C_dr dr vss {0.15f*wire}
C_tail tail vss {0.15f*wire}
C_qn qn vss {0.15f*wire}

.ends saff
