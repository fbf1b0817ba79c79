* lanclk top level

* The supplies are called avdd and avss. In the loop deck a supply node called vdd,
* passed into this subcircuit, was replaced by the corner parameter vdd in ngspice's
* expanded netlist, which left every block unpowered.

.subckt lanclk ref_in clk_out en pfd_en force_up clk_en cal band0 band1 band2 band3 irange0 irange1 irange2 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 kp0 kp1 kp2 kp3 kp4 sel0 sel1 range0 range1 trim0 trim1 trim2 trim3 trim4 ref fb count raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29 raw30 raw31 raw32 raw33 raw34 raw35 raw36 raw37 raw38 raw39 raw40 raw41 avdd avss

* reference path
xrefbuf ref_in ref avdd avss refbuf
xpfd ref fb pfd_en force_up up upb dn dnb both avdd avss pfd

* bias
xbias en pbias nbias pico ptdc avdd avss bias

* proportional path
xprop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl avdd avss prop

* integral path
xtdcring ptdc range0 range1 trim0 trim1 trim2 trim3 trim4 en p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 avdd avss tdcring
xtdcsample up dn both ref cal ptdc range0 range1 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29 raw30 raw31 raw32 raw33 raw34 raw35 raw36 raw37 raw38 raw39 raw40 raw41 avdd avss tdcsample
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl avdd avss dac

* oscillator and clock outputs
xico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en op0 op1 op2 op3 on0 on1 on2 on3 avdd avss ico
xrestore op0 on0 clk avdd avss restore
xdivider clk sel0 sel1 fb count avdd avss divider
xoutbuf clk clk_en clk_out avdd avss outbuf

* wire load between blocks
Cw_ref ref avss {1f*wire}
Cw_fb fb avss {1f*wire}
Cw_count count avss {1f*wire}
Cw_up up avss {1f*wire}
Cw_upb upb avss {1f*wire}
Cw_dn dn avss {1f*wire}
Cw_dnb dnb avss {1f*wire}
Cw_both both avss {1f*wire}
Cw_pbias pbias avss {1f*wire}
Cw_nbias nbias avss {1f*wire}
Cw_pico pico avss {1f*wire}
Cw_ptdc ptdc avss {1f*wire}
Cw_vctl vctl avss {1f*wire}
Cw_clk clk avss {1f*wire}
Cw_p0 p0 avss {1f*wire}
Cw_p1 p1 avss {1f*wire}
Cw_p2 p2 avss {1f*wire}
Cw_p3 p3 avss {1f*wire}
Cw_p4 p4 avss {1f*wire}
Cw_p5 p5 avss {1f*wire}
Cw_p6 p6 avss {1f*wire}
Cw_p7 p7 avss {1f*wire}
Cw_n0 n0 avss {1f*wire}
Cw_n1 n1 avss {1f*wire}
Cw_n2 n2 avss {1f*wire}
Cw_n3 n3 avss {1f*wire}
Cw_n4 n4 avss {1f*wire}
Cw_n5 n5 avss {1f*wire}
Cw_n6 n6 avss {1f*wire}
Cw_n7 n7 avss {1f*wire}
Cw_op0 op0 avss {1f*wire}
Cw_op1 op1 avss {1f*wire}
Cw_op2 op2 avss {1f*wire}
Cw_op3 op3 avss {1f*wire}
Cw_on0 on0 avss {1f*wire}
Cw_on1 on1 avss {1f*wire}
Cw_on2 on2 avss {1f*wire}
Cw_on3 on3 avss {1f*wire}
Cw_en en avss {1f*wire}
Cw_pfd_en pfd_en avss {1f*wire}
Cw_force_up force_up avss {1f*wire}
Cw_clk_en clk_en avss {1f*wire}
Cw_cal cal avss {1f*wire}
Cw_band0 band0 avss {1f*wire}
Cw_band1 band1 avss {1f*wire}
Cw_band2 band2 avss {1f*wire}
Cw_band3 band3 avss {1f*wire}
Cw_irange0 irange0 avss {1f*wire}
Cw_irange1 irange1 avss {1f*wire}
Cw_irange2 irange2 avss {1f*wire}
Cw_therm0 therm0 avss {1f*wire}
Cw_therm1 therm1 avss {1f*wire}
Cw_therm2 therm2 avss {1f*wire}
Cw_therm3 therm3 avss {1f*wire}
Cw_therm4 therm4 avss {1f*wire}
Cw_therm5 therm5 avss {1f*wire}
Cw_therm6 therm6 avss {1f*wire}
Cw_therm7 therm7 avss {1f*wire}
Cw_therm8 therm8 avss {1f*wire}
Cw_therm9 therm9 avss {1f*wire}
Cw_therm10 therm10 avss {1f*wire}
Cw_therm11 therm11 avss {1f*wire}
Cw_therm12 therm12 avss {1f*wire}
Cw_therm13 therm13 avss {1f*wire}
Cw_therm14 therm14 avss {1f*wire}
Cw_therm15 therm15 avss {1f*wire}
Cw_therm16 therm16 avss {1f*wire}
Cw_therm17 therm17 avss {1f*wire}
Cw_therm18 therm18 avss {1f*wire}
Cw_therm19 therm19 avss {1f*wire}
Cw_therm20 therm20 avss {1f*wire}
Cw_therm21 therm21 avss {1f*wire}
Cw_therm22 therm22 avss {1f*wire}
Cw_therm23 therm23 avss {1f*wire}
Cw_therm24 therm24 avss {1f*wire}
Cw_therm25 therm25 avss {1f*wire}
Cw_therm26 therm26 avss {1f*wire}
Cw_therm27 therm27 avss {1f*wire}
Cw_therm28 therm28 avss {1f*wire}
Cw_therm29 therm29 avss {1f*wire}
Cw_therm30 therm30 avss {1f*wire}
Cw_bin0 bin0 avss {1f*wire}
Cw_bin1 bin1 avss {1f*wire}
Cw_bin2 bin2 avss {1f*wire}
Cw_bin3 bin3 avss {1f*wire}
Cw_bin4 bin4 avss {1f*wire}
Cw_kp0 kp0 avss {1f*wire}
Cw_kp1 kp1 avss {1f*wire}
Cw_kp2 kp2 avss {1f*wire}
Cw_kp3 kp3 avss {1f*wire}
Cw_kp4 kp4 avss {1f*wire}
Cw_sel0 sel0 avss {1f*wire}
Cw_sel1 sel1 avss {1f*wire}
Cw_range0 range0 avss {1f*wire}
Cw_range1 range1 avss {1f*wire}
Cw_trim0 trim0 avss {1f*wire}
Cw_trim1 trim1 avss {1f*wire}
Cw_trim2 trim2 avss {1f*wire}
Cw_trim3 trim3 avss {1f*wire}
Cw_trim4 trim4 avss {1f*wire}
Cw_raw0 raw0 avss {1f*wire}
Cw_raw1 raw1 avss {1f*wire}
Cw_raw2 raw2 avss {1f*wire}
Cw_raw3 raw3 avss {1f*wire}
Cw_raw4 raw4 avss {1f*wire}
Cw_raw5 raw5 avss {1f*wire}
Cw_raw6 raw6 avss {1f*wire}
Cw_raw7 raw7 avss {1f*wire}
Cw_raw8 raw8 avss {1f*wire}
Cw_raw9 raw9 avss {1f*wire}
Cw_raw10 raw10 avss {1f*wire}
Cw_raw11 raw11 avss {1f*wire}
Cw_raw12 raw12 avss {1f*wire}
Cw_raw13 raw13 avss {1f*wire}
Cw_raw14 raw14 avss {1f*wire}
Cw_raw15 raw15 avss {1f*wire}
Cw_raw16 raw16 avss {1f*wire}
Cw_raw17 raw17 avss {1f*wire}
Cw_raw18 raw18 avss {1f*wire}
Cw_raw19 raw19 avss {1f*wire}
Cw_raw20 raw20 avss {1f*wire}
Cw_raw21 raw21 avss {1f*wire}
Cw_raw22 raw22 avss {1f*wire}
Cw_raw23 raw23 avss {1f*wire}
Cw_raw24 raw24 avss {1f*wire}
Cw_raw25 raw25 avss {1f*wire}
Cw_raw26 raw26 avss {1f*wire}
Cw_raw27 raw27 avss {1f*wire}
Cw_raw28 raw28 avss {1f*wire}
Cw_raw29 raw29 avss {1f*wire}
Cw_raw30 raw30 avss {1f*wire}
Cw_raw31 raw31 avss {1f*wire}
Cw_raw32 raw32 avss {1f*wire}
Cw_raw33 raw33 avss {1f*wire}
Cw_raw34 raw34 avss {1f*wire}
Cw_raw35 raw35 avss {1f*wire}
Cw_raw36 raw36 avss {1f*wire}
Cw_raw37 raw37 avss {1f*wire}
Cw_raw38 raw38 avss {1f*wire}
Cw_raw39 raw39 avss {1f*wire}
Cw_raw40 raw40 avss {1f*wire}
Cw_raw41 raw41 avss {1f*wire}

.ends lanclk
