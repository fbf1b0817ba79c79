* Feedback divider

.subckt divider clk sel0 sel1 fb count vdd vss

* divide clk by two
Nh1p1 h1s h1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ input stage only drives h1x
Nh1p2 h1x clk h1s vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ clock device in the stack, must recharge h1x inside half a cycle at 8 GHz
Nh1n1 h1x h1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ single device pulls h1x low
Nh1p3 h1y clk vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ precharge of h1y, one output gate
Nh1n2 h1y h1x h1m vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ evaluate stack of two, doubled to match precharge
Nh1n3 h1m clk vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ evaluate stack of two, doubled to match precharge
Nh1p4 h1 h1y vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ h1 clocks both flip-flops of the 2/3 cell and the count tap, 3 fins to keep fmax with the tap
Nh1n4 h1 clk h1n vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ stack of two, sized against the h1 load with the count tap
Nh1n5 h1n h1y vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ stack of two, sized against the h1 load with the count tap

* tap h1 for the frequency counter
* The first inverter is minimum size because every fin on h1 slows the first stage, the divider's fastest node.
Nkp1 kb h1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum load on h1
Nkn1 kb h1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum load on h1
Nkp2 count kb vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 1 fF of wire and a logic input
Nkn2 count kb vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 1 fF of wire and a logic input

* divide h1 by two or three
Nap1 as1 a vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NOR input stack, runs at 4 GHz at most
Nap2 as2 m as1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NOR input stack
Nap3 ax h1 as2 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NOR input stack
Nan1 ax a vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan2 ax m vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nap4 ay h1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan3 ay ax am vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan4 am h1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nap5 a ay vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ a drives the next clock and two data gates
Nan5 a h1 an vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan6 an ay vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

Nbp1 bs a vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbp2 bx h1 bs vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbn1 bx a vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbp3 by h1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbn2 by bx bm vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbn3 bm h1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbp4 b by vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbn4 b h1 bn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nbn5 bn by vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* gate the third count with sel0
Nmp1 ms b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static NOR, a full h1 cycle to settle
Nmp2 m mcb ms vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static NOR
Nmn1 m b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static NOR
Nmn2 m mcb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static NOR
Ncp1 mcb sel0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line
Ncn1 mcb sel0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line

* divide a by two
Nc1p1 cs c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, 2 GHz at most
Nc1p2 cx a cs vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1n1 cx c vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1p3 cy a vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1n2 cy cx cm vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1n3 cm a vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1p4 c cy vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1n4 c a cn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nc1n5 cn cy vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* divide c by two
Nd1p1 ds d vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, 1 GHz at most
Nd1p2 dx c ds vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1n1 dx d vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1p3 dy c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1n2 dy dx dm vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1n3 dm c vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1p4 d dy vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1n4 d c dn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nd1n5 dn dy vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum

* select c or d with sel1
Nsp1 s1b sel1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line
Nsn1 s1b sel1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line
Nup1 uc c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nup2 uc s1b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nun1 uc c un vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nun2 un s1b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nvp1 ud d vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nvp2 ud sel1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nvn1 ud d vn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nvn2 vn sel1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ NAND, minimum
Nwp1 fb uc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the PFD input and 1 fF of wire
Nwp2 fb ud vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the PFD input and 1 fF of wire
Nwn1 fb uc wn vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two, doubled to match the pull-up
Nwn2 wn ud vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two, doubled to match the pull-up

* add local wire load
Cw_h1s h1s vss {0.15f*wire}
Cw_h1x h1x vss {0.15f*wire}
Cw_h1y h1y vss {0.15f*wire}
Cw_h1m h1m vss {0.15f*wire}
Cw_h1n h1n vss {0.15f*wire}
Cw_h1 h1 vss {0.15f*wire}
Cw_kb kb vss {0.15f*wire}
Cw_as1 as1 vss {0.15f*wire}
Cw_as2 as2 vss {0.15f*wire}
Cw_ax ax vss {0.15f*wire}
Cw_ay ay vss {0.15f*wire}
Cw_am am vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_bs bs vss {0.15f*wire}
Cw_bx bx vss {0.15f*wire}
Cw_by by vss {0.15f*wire}
Cw_bm bm vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_ms ms vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mcb mcb vss {0.15f*wire}
Cw_cs cs vss {0.15f*wire}
Cw_cx cx vss {0.15f*wire}
Cw_cy cy vss {0.15f*wire}
Cw_cm cm vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
Cw_c c vss {0.15f*wire}
Cw_ds ds vss {0.15f*wire}
Cw_dx dx vss {0.15f*wire}
Cw_dy dy vss {0.15f*wire}
Cw_dm dm vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_d d vss {0.15f*wire}
Cw_s1b s1b vss {0.15f*wire}
Cw_uc uc vss {0.15f*wire}
Cw_un un vss {0.15f*wire}
Cw_ud ud vss {0.15f*wire}
Cw_vn vn vss {0.15f*wire}
Cw_wn wn vss {0.15f*wire}

.ends divider
