* Ring to full-rail restorer

.subckt restore op0 on0 clk vdd vss

* restore full rail
Nin_a xa op0 vss vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}                $ overpowers the one-fin latch at a 0.3 V input
Nin_b xb on0 vss vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}                $ overpowers the one-fin latch at a 0.3 V input
Nx_a xa xb vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                   $ weak latch
Nx_b xb xa vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                   $ weak latch

* drive clk, dummy balances xb
Nout_p clk xa vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}                $ low trip point offsets the slow rise of xa
Nout_n clk xa vss vss nmos_lvt nfin=5 delvtrand={mismatch*agauss(0,0.01/sqrt(5),1)}                $ low trip point offsets the slow rise of xa
Ndum_p dum xb vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}                $ copy of the output stage
Ndum_n dum xb vss vss nmos_lvt nfin=5 delvtrand={mismatch*agauss(0,0.01/sqrt(5),1)}                $ copy of the output stage
Cdum dum vss {3f*cscale}

* add wire load
Cw_xa xa vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_dum dum vss {0.15f*wire}

.ends restore
