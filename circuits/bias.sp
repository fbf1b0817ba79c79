* Beta-multiplier bias

.subckt bias en pbias nbias pico ptdc vdd vss

* invert enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                 $ minimum, static logic
Nen_n enb en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                 $ minimum, static logic

* set core current
Ncore_p1 nbias pbias vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ 1:1 mirror on top
Ncore_p2 pbias pbias vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ 1:1 mirror on top
Ncore_n1 nbias nbias vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ unit diode
Ncore_n2 pbias nbias core_s vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}      $ 4 times the unit diode
Rcore core_s vss {3.5k*rscale}

* power down while en is low
Noff_p pbias en vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}              $ only holds the gate line
Noff_n nbias enb vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ only holds the gate line

* kick core until nbias rises
Nkick_pa kick_mid enb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ weak pull-up
Nkick_pb kick nbias kick_mid vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ weak pull-up, trips well below the nbias level
Nkick_na kick nbias vss vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ strong pull-down
Nkick_nb kick enb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ minimum, static logic
Nkick pbias kick vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ injects a few uA

* mirror pico branch
Nico_n1 picod_st nbias vss vss nmos_lvt nfin=50 delvtrand={mismatch*agauss(0,0.01/sqrt(50),1)}       $ near the ICO current, stacked like the ICO sources
Nico_n2 picod nbias picod_st vss nmos_lvt nfin=50 delvtrand={mismatch*agauss(0,0.01/sqrt(50),1)}     $ lower half of the stack
Nico_p1 picod_pst picod vdd vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,0.01/sqrt(64),1)}     $ same density as the stacked ICO base sources
Nico_p2 picod picod picod_pst vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,0.01/sqrt(64),1)}   $ lower half of the stack

* filter pico, bypassed at start-up
Rico picod pico {500k*rscale}
Cico pico vdd {2p*cscale}
Nbypass pico fast picod vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}       $ shorts the filter resistor during start-up
Rdelay en delay {200k*rscale}
Cdelay delay vss {200f*cscale}
Ndelay_p fast delay vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ndelay_n fast delay vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic

* mirror ptdc branch
Ntdc_n ptdc nbias vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ half the unit diode, 10 uA at tt
Ntdc_pa tdc_mid ptdc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ unit stack of the TDC stages
Ntdc_pb ptdc ptdc tdc_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}        $ unit stack of the TDC stages
Ctdc ptdc vdd {200f*cscale}

* add wire load
Cw_enb enb vss {0.15f*wire}
Cw_core_s core_s vss {0.15f*wire}
Cw_kick_mid kick_mid vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
Cw_picod picod vss {0.15f*wire}
Cw_delay delay vss {0.15f*wire}
Cw_fast fast vss {0.15f*wire}
Cw_tdc_mid tdc_mid vss {0.15f*wire}
Cw_picod_st picod_st vss {0.15f*wire}
Cw_picod_pst picod_pst vss {0.15f*wire}

.ends bias
