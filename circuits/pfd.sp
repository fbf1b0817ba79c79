* Tristate phase-frequency detector

.subckt pfd ref fb en force_up up upb dn dnb both vdd vss

* arm the UP flip-flop while ref is low
Nua1 uas rst vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, uarm has a whole half period to recharge
Nua2 uarm ref uas vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ recharges uarm within the low half of ref
Nua3 uarm rst vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ sets how fast the reset disarms, part of the reset delay

* fire on the rising edge of ref
* A weak keeper holds upn high while the flip-flop is armed.
Nuf1 upn uarm vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ restores upn after reset, part of the reset delay
Nuf2 upn ref ufs vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two sets the ref to up delay, ref on top so arming cannot share charge out of upn
Nuf3 ufs uarm vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two sets the ref to up delay
Nuk1 uks upi vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak keeper, stacked so the firing stack wins easily
Nuk2 upn upi uks vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak keeper, stacked so the firing stack wins easily

* buffer UP in true and complement form
* upi is a NAND with force_up low (fub high) as its second input, so force_up holds upb low.
Nui1 upi upn vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the NAND, the keeper and the upb inverter, sized so upb keeps up with up
Nui3 upi fub vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds upi high while UP is forced, static
Nui2 upi upn uis vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, doubled so upi falls as fast as a 2-fin inverter
Nui4 uis fub vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, doubled so upi falls as fast as a 2-fin inverter
Nut1 upd fub upn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ pass gate that stands in for the upi inverter delay, opened by force_up
Nut2 upd force_up upn vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ pass gate that stands in for the upi inverter delay, opened by force_up
Nuz1 upd force_up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ pulls upd low while UP is forced
Nuo1 up upd vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ drives prop and the TDC start, about 8 fins of gate
Nuo2 up upd vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ drives prop and the TDC start, about 8 fins of gate
Nub1 upb upi vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the prop switch only, about 4 fins of gate
Nub2 upb upi vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the prop switch only, about 4 fins of gate

* arm the DN flip-flop while fb is low
Nda1 das rst vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side
Nda2 darm fb das vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side
Nda3 darm rst vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side

* fire on the rising edge of fb
Ndf1 dnn darm vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side
Ndf2 dnn fb dfs vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side
Ndf3 dfs darm vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side
Ndk1 dks dni vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side
Ndk2 dnn dni dks vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side

* buffer DN in true and complement form
* dni is a NOR with force_up as its second input, the dual of the UP side, so force_up holds dn low and dnb high.
Ndi1 dni dnn dis vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, doubled so dni rises as fast as a 2-fin inverter
Ndi3 dis force_up vdd vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ stack of two, doubled so dni rises as fast as a 2-fin inverter
Ndi2 dni dnn vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ single device, as strong as the UP side's doubled stack
Ndi4 dni force_up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds dni low while UP is forced
Ndt1 dnd fub dnn vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side
Ndt2 dnd force_up dnn vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ same as the up side
Ndz1 dnd fub vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds dnd high while UP is forced
Ndo1 dn dnd vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ same as the up side
Ndo2 dn dnd vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ same as the up side
Ndb1 dnb dni vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side
Ndb2 dnb dni vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ same as the up side

* detect UP and DN together
Nan1 bothn upi vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan2 bothn dni vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum
Nan3 bothn upi ans vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two, doubled
Nan4 ans dni vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ stack of two, doubled
Nbo1 both bothn vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the TDC stop input and 1 fF of wire
Nbo2 both bothn vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the TDC stop input and 1 fF of wire

* reset on the AND, or hold reset while en is low
* Take the reset from bothn, ahead of the both buffer, so that the TDC load and its wire do not stretch the overlap.
Nrs1 rst bothn vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the four reset gates
Nrs2 rst en vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives the four reset gates
Nrs3 rst bothn rss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ releases the reset, stack of two
Nrs4 rss en vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ releases the reset, stack of two

* invert the force control
Nfi1 fub force_up vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line
Nfi2 fub force_up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ static control line

* add local wire load
Cw_uas uas vss {0.15f*wire}
Cw_uarm uarm vss {0.15f*wire}
Cw_upn upn vss {0.15f*wire}
Cw_ufs ufs vss {0.15f*wire}
Cw_uks uks vss {0.15f*wire}
Cw_upi upi vss {0.15f*wire}
Cw_uis uis vss {0.15f*wire}
Cw_upd upd vss {0.15f*wire}
Cw_das das vss {0.15f*wire}
Cw_darm darm vss {0.15f*wire}
Cw_dnn dnn vss {0.15f*wire}
Cw_dfs dfs vss {0.15f*wire}
Cw_dks dks vss {0.15f*wire}
Cw_dni dni vss {0.15f*wire}
Cw_dis dis vss {0.15f*wire}
Cw_dnd dnd vss {0.15f*wire}
Cw_bothn bothn vss {0.15f*wire}
Cw_ans ans vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_rss rss vss {0.15f*wire}
Cw_fub fub vss {0.15f*wire}

.ends pfd
