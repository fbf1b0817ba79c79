* Control current DAC

.subckt dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl vdd vss

* invert range bits
Nrinv0_p rangeb0 irange0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nrinv0_n rangeb0 irange0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nrinv1_p rangeb1 irange1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nrinv1_n rangeb1 irange1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nrinv2_p rangeb2 irange2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nrinv2_n rangeb2 irange2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic

* copy a fifth of the base current
Nref_s1 ref_st pico vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}           $ a fifth of the two base units, stacked
Nref_s2 ndac pico ref_st vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}          $ lower half of the stack
Nref0_s1 ref0_st pico vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ a fifth of irange0 weight, stacked
Nref0_s2 ref0 pico ref0_st vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}        $ lower half of the stack
Nref0_w ndac rangeb0 ref0 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ switch sized with its source
Nref1_s1 ref1_st pico vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}         $ a fifth of irange1 weight, stacked
Nref1_s2 ref1 pico ref1_st vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}        $ lower half of the stack
Nref1_w ndac rangeb1 ref1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}       $ switch sized with its source
Nref2_s1 ref2_st pico vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}         $ a fifth of irange2 weight, stacked
Nref2_s2 ref2 pico ref2_st vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}        $ lower half of the stack
Nref2_w ndac rangeb2 ref2 vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}       $ switch sized with its source
Ndac_d ndac ndac vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)}             $ diode near 9 uA a fin

* make MSB gate line
Npdac_n pdac ndac vss vss nmos_lvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)}            $ 1:1 copy of the reference
Npdac_d pdac pdac vdd vdd pmos_slvt nfin=11 delvtrand={mismatch*agauss(0,0.01/sqrt(11),1)}         $ full scale is 2.9 times the reference over 32 fins
Cpdac pdac vdd {100f*cscale}

* make cascode gate line
Npcas_n pcas ndac vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}            $ a third of the reference
Npcas_d pcas pcas vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ high density puts pcas near 0.23 V
Cpcas pcas vdd {100f*cscale}

* make LSB gate lines
* The binary sources must run at the drain voltage of the 32-fin reference, which is one
* subthreshold gate voltage below vdd: with their drains near vctl they gave each LSB 1.3 to
* 1.4 times a 32nd of an MSB step, and the carry into each thermometer cell lowered the
* frequency. A second diode under the first sets the binary cascodes' gate (pfc) one more
* gate voltage down, so each binary source sits at the reference's own drain voltage.
Nfine_s fine_a pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ replica of one MSB cell
Nfine_c fine_b pcas fine_a vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ replica of one MSB cascode, drain near vctl's level
Nfine_d fine_b fine_b fine_x vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ diode, upper half of a stacked pair
Nfine_d2 fine_x fine_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ diode, lower half, matched to the copy's
Nfine_m pfc fine_b fine_y vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ 1:1 copy, upper half shields the lower from pfc
Nfine_m2 fine_y fine_b vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ 1:1 copy, lower half
Nfine_p pfine pfine vdd vdd pmos_slvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}       $ one MSB step over 32 fins
Nfine_pc pfc pfc pfine vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}        $ second diode at the same density sets the cascode gate
Cpfine pfine vdd {100f*cscale}
Cpfc pfc vdd {100f*cscale}

* switch thermometer cells
* The cascode gate swings between pcas and vdd, so the cascode is also the switch.
Ncell0_s cs0 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell0_c vctl cg0 cs0 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell0_p cg0 therm0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell0_n cg0 therm0 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell1_s cs1 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell1_c vctl cg1 cs1 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell1_p cg1 therm1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell1_n cg1 therm1 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell2_s cs2 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell2_c vctl cg2 cs2 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell2_p cg2 therm2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell2_n cg2 therm2 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell3_s cs3 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell3_c vctl cg3 cs3 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell3_p cg3 therm3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell3_n cg3 therm3 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell4_s cs4 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell4_c vctl cg4 cs4 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell4_p cg4 therm4 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell4_n cg4 therm4 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell5_s cs5 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell5_c vctl cg5 cs5 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell5_p cg5 therm5 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell5_n cg5 therm5 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell6_s cs6 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell6_c vctl cg6 cs6 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell6_p cg6 therm6 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell6_n cg6 therm6 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell7_s cs7 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell7_c vctl cg7 cs7 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell7_p cg7 therm7 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell7_n cg7 therm7 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell8_s cs8 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell8_c vctl cg8 cs8 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell8_p cg8 therm8 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell8_n cg8 therm8 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell9_s cs9 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ one MSB step
Ncell9_c vctl cg9 cs9 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ cascode and switch
Ncell9_p cg9 therm9 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Ncell9_n cg9 therm9 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ minimum, low rail is pcas
Ncell10_s cs10 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell10_c vctl cg10 cs10 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell10_p cg10 therm10 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell10_n cg10 therm10 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell11_s cs11 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell11_c vctl cg11 cs11 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell11_p cg11 therm11 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell11_n cg11 therm11 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell12_s cs12 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell12_c vctl cg12 cs12 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell12_p cg12 therm12 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell12_n cg12 therm12 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell13_s cs13 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell13_c vctl cg13 cs13 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell13_p cg13 therm13 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell13_n cg13 therm13 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell14_s cs14 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell14_c vctl cg14 cs14 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell14_p cg14 therm14 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell14_n cg14 therm14 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell15_s cs15 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell15_c vctl cg15 cs15 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell15_p cg15 therm15 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell15_n cg15 therm15 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell16_s cs16 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell16_c vctl cg16 cs16 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell16_p cg16 therm16 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell16_n cg16 therm16 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell17_s cs17 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell17_c vctl cg17 cs17 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell17_p cg17 therm17 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell17_n cg17 therm17 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell18_s cs18 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell18_c vctl cg18 cs18 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell18_p cg18 therm18 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell18_n cg18 therm18 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell19_s cs19 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell19_c vctl cg19 cs19 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell19_p cg19 therm19 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell19_n cg19 therm19 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell20_s cs20 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell20_c vctl cg20 cs20 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell20_p cg20 therm20 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell20_n cg20 therm20 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell21_s cs21 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell21_c vctl cg21 cs21 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell21_p cg21 therm21 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell21_n cg21 therm21 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell22_s cs22 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell22_c vctl cg22 cs22 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell22_p cg22 therm22 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell22_n cg22 therm22 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell23_s cs23 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell23_c vctl cg23 cs23 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell23_p cg23 therm23 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell23_n cg23 therm23 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell24_s cs24 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell24_c vctl cg24 cs24 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell24_p cg24 therm24 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell24_n cg24 therm24 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell25_s cs25 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell25_c vctl cg25 cs25 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell25_p cg25 therm25 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell25_n cg25 therm25 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell26_s cs26 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell26_c vctl cg26 cs26 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell26_p cg26 therm26 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell26_n cg26 therm26 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell27_s cs27 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell27_c vctl cg27 cs27 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell27_p cg27 therm27 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell27_n cg27 therm27 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell28_s cs28 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell28_c vctl cg28 cs28 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell28_p cg28 therm28 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell28_n cg28 therm28 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell29_s cs29 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell29_c vctl cg29 cs29 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell29_p cg29 therm29 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell29_n cg29 therm29 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas
Ncell30_s cs30 pdac vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one MSB step
Ncell30_c vctl cg30 cs30 vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ cascode and switch
Ncell30_p cg30 therm30 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Ncell30_n cg30 therm30 pcas vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}      $ minimum, low rail is pcas

* switch binary cells
* Each switch is a cascode whose gate is pfc when on and vdd when off; a PMOS pass device
* brings pfc, which sits too high for an NMOS pull-down.
Nbin0_s bs0 pfine vdd vdd pmos_slvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}           $ 1 LSB
Nbin0_w vctl bg0 bs0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ cascode and switch, fins as its source
Nbin0_ip binb0 bin0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin0_in binb0 bin0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin0_p bg0 bin0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ pulls the cascode gate to vdd, off
Nbin0_t bg0 binb0 pfc vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ passes pfc to the cascode gate, on
Nbin1_s bs1 pfine vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}           $ 2 LSB
Nbin1_w vctl bg1 bs1 vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}            $ cascode and switch, fins as its source
Nbin1_ip binb1 bin1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin1_in binb1 bin1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin1_p bg1 bin1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ pulls the cascode gate to vdd, off
Nbin1_t bg1 binb1 pfc vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ passes pfc to the cascode gate, on
Nbin2_s bs2 pfine vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}           $ 4 LSB
Nbin2_w vctl bg2 bs2 vdd pmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}            $ cascode and switch, fins as its source
Nbin2_ip binb2 bin2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin2_in binb2 bin2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin2_p bg2 bin2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ pulls the cascode gate to vdd, off
Nbin2_t bg2 binb2 pfc vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ passes pfc to the cascode gate, on
Nbin3_s bs3 pfine vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}           $ 8 LSB
Nbin3_w vctl bg3 bs3 vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}            $ cascode and switch, fins as its source
Nbin3_ip binb3 bin3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin3_in binb3 bin3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin3_p bg3 bin3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ pulls the cascode gate to vdd, off
Nbin3_t bg3 binb3 pfc vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ passes pfc to the cascode gate, on
Nbin4_s bs4 pfine vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}         $ 16 LSB
Nbin4_w vctl bg4 bs4 vdd pmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}          $ cascode and switch, fins as its source
Nbin4_ip binb4 bin4 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin4_in binb4 bin4 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nbin4_p bg4 bin4 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}             $ pulls the cascode gate to vdd, off
Nbin4_t bg4 binb4 pfc vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}            $ passes pfc to the cascode gate, on

* add wire load
Cw_rangeb0 rangeb0 vss {0.15f*wire}
Cw_rangeb1 rangeb1 vss {0.15f*wire}
Cw_rangeb2 rangeb2 vss {0.15f*wire}
Cw_ref0 ref0 vss {0.15f*wire}
Cw_ref1 ref1 vss {0.15f*wire}
Cw_ref2 ref2 vss {0.15f*wire}
Cw_ndac ndac vss {0.15f*wire}
Cw_pdac pdac vss {0.15f*wire}
Cw_pcas pcas vss {0.15f*wire}
Cw_fine_a fine_a vss {0.15f*wire}
Cw_fine_b fine_b vss {0.15f*wire}
Cw_pfine pfine vss {0.15f*wire}
Cw_cs0 cs0 vss {0.15f*wire}
Cw_cs1 cs1 vss {0.15f*wire}
Cw_cs2 cs2 vss {0.15f*wire}
Cw_cs3 cs3 vss {0.15f*wire}
Cw_cs4 cs4 vss {0.15f*wire}
Cw_cs5 cs5 vss {0.15f*wire}
Cw_cs6 cs6 vss {0.15f*wire}
Cw_cs7 cs7 vss {0.15f*wire}
Cw_cs8 cs8 vss {0.15f*wire}
Cw_cs9 cs9 vss {0.15f*wire}
Cw_cs10 cs10 vss {0.15f*wire}
Cw_cs11 cs11 vss {0.15f*wire}
Cw_cs12 cs12 vss {0.15f*wire}
Cw_cs13 cs13 vss {0.15f*wire}
Cw_cs14 cs14 vss {0.15f*wire}
Cw_cs15 cs15 vss {0.15f*wire}
Cw_cs16 cs16 vss {0.15f*wire}
Cw_cs17 cs17 vss {0.15f*wire}
Cw_cs18 cs18 vss {0.15f*wire}
Cw_cs19 cs19 vss {0.15f*wire}
Cw_cs20 cs20 vss {0.15f*wire}
Cw_cs21 cs21 vss {0.15f*wire}
Cw_cs22 cs22 vss {0.15f*wire}
Cw_cs23 cs23 vss {0.15f*wire}
Cw_cs24 cs24 vss {0.15f*wire}
Cw_cs25 cs25 vss {0.15f*wire}
Cw_cs26 cs26 vss {0.15f*wire}
Cw_cs27 cs27 vss {0.15f*wire}
Cw_cs28 cs28 vss {0.15f*wire}
Cw_cs29 cs29 vss {0.15f*wire}
Cw_cs30 cs30 vss {0.15f*wire}
Cw_cg0 cg0 vss {0.15f*wire}
Cw_cg1 cg1 vss {0.15f*wire}
Cw_cg2 cg2 vss {0.15f*wire}
Cw_cg3 cg3 vss {0.15f*wire}
Cw_cg4 cg4 vss {0.15f*wire}
Cw_cg5 cg5 vss {0.15f*wire}
Cw_cg6 cg6 vss {0.15f*wire}
Cw_cg7 cg7 vss {0.15f*wire}
Cw_cg8 cg8 vss {0.15f*wire}
Cw_cg9 cg9 vss {0.15f*wire}
Cw_cg10 cg10 vss {0.15f*wire}
Cw_cg11 cg11 vss {0.15f*wire}
Cw_cg12 cg12 vss {0.15f*wire}
Cw_cg13 cg13 vss {0.15f*wire}
Cw_cg14 cg14 vss {0.15f*wire}
Cw_cg15 cg15 vss {0.15f*wire}
Cw_cg16 cg16 vss {0.15f*wire}
Cw_cg17 cg17 vss {0.15f*wire}
Cw_cg18 cg18 vss {0.15f*wire}
Cw_cg19 cg19 vss {0.15f*wire}
Cw_cg20 cg20 vss {0.15f*wire}
Cw_cg21 cg21 vss {0.15f*wire}
Cw_cg22 cg22 vss {0.15f*wire}
Cw_cg23 cg23 vss {0.15f*wire}
Cw_cg24 cg24 vss {0.15f*wire}
Cw_cg25 cg25 vss {0.15f*wire}
Cw_cg26 cg26 vss {0.15f*wire}
Cw_cg27 cg27 vss {0.15f*wire}
Cw_cg28 cg28 vss {0.15f*wire}
Cw_cg29 cg29 vss {0.15f*wire}
Cw_cg30 cg30 vss {0.15f*wire}
Cw_bs0 bs0 vss {0.15f*wire}
Cw_bs1 bs1 vss {0.15f*wire}
Cw_bs2 bs2 vss {0.15f*wire}
Cw_bs3 bs3 vss {0.15f*wire}
Cw_bs4 bs4 vss {0.15f*wire}
Cw_pfc pfc vss {0.15f*wire}
Cw_fine_x fine_x vss {0.15f*wire}
Cw_fine_y fine_y vss {0.15f*wire}
Cw_binb0 binb0 vss {0.15f*wire}
Cw_binb1 binb1 vss {0.15f*wire}
Cw_binb2 binb2 vss {0.15f*wire}
Cw_binb3 binb3 vss {0.15f*wire}
Cw_binb4 binb4 vss {0.15f*wire}
Cw_bg0 bg0 vss {0.15f*wire}
Cw_bg1 bg1 vss {0.15f*wire}
Cw_bg2 bg2 vss {0.15f*wire}
Cw_bg3 bg3 vss {0.15f*wire}
Cw_bg4 bg4 vss {0.15f*wire}
Cw_ref_st ref_st vss {0.15f*wire}
Cw_ref0_st ref0_st vss {0.15f*wire}
Cw_ref1_st ref1_st vss {0.15f*wire}
Cw_ref2_st ref2_st vss {0.15f*wire}

.ends dac
