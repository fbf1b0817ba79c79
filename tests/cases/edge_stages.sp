* Stages for the edge-noise netlist tests

.subckt stages in out en pico vdd vss
* inverter with a stacked pull-down
Na1 mid in vdd vdd pmos_rvt nfin=2
Na2 mid in st vss nmos_rvt nfin=2
Na3 st en vss vss nmos_rvt nfin=2
* pass gate into the output inverter
Nt1 mid_t en mid vss nmos_rvt nfin=1
Nt2 mid_t enb mid vdd pmos_rvt nfin=1
Nb1 out mid_t vdd vdd pmos_rvt nfin=3
Nb2 out mid_t vss vss nmos_rvt nfin=3
Ni1 enb en vdd vdd pmos_rvt nfin=1
Ni2 enb en vss vss nmos_rvt nfin=1
* filter on pico: two resistors in series, then a diode node
Nd1 diode diode vdd vdd pmos_slvt nfin=4
Rf1 diode half {250k*rscale}
Rf2 half pico {250k*rscale}
Cf pico vdd {2p*cscale}
Cw_half half vss {0.15f*wire}
Rs st vss {1k*rscale}
Cw_mid mid vss {0.15f*wire}
Cw_st st vss {0.15f*wire}
.ends stages
