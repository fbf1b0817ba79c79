* Current-controlled ring oscillator

.subckt ico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en
+ op0 op1 op2 op3 on0 on1 on2 on3 vdd vss

* invert enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}               $ minimum, static logic
Nen_n enb en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}               $ minimum, static logic

* mirror base current from pico
Nbase_s1 base_st pico vdd vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)}       $ two units, stacked like the pico diode
Nbase_s2 base_a pico base_st vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)}    $ lower half of the stack
Nbase_w vctl enb base_a vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)}     $ as wide as its source, leaves the stack headroom for 3.7 MHz/mV of pushing at ss
Nrange0_s1 range0_st pico vdd vdd pmos_slvt nfin=10 delvtrand={mismatch*agauss(0,0.01/sqrt(10),1)}   $ irange0 weight 1 unit, stacked
Nrange0_s2 base0 pico range0_st vdd pmos_slvt nfin=10 delvtrand={mismatch*agauss(0,0.01/sqrt(10),1)} $ lower half of the stack
Nrange0_w vctl rsel0 base0 vdd pmos_slvt nfin=10 delvtrand={mismatch*agauss(0,0.01/sqrt(10),1)}    $ as wide as its source, leaves the stack headroom for 3.7 MHz/mV of pushing at ss
Nrange1_s1 range1_st pico vdd vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)}   $ irange1 weight 2 units, stacked
Nrange1_s2 base1 pico range1_st vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)} $ lower half of the stack
Nrange1_w vctl rsel1 base1 vdd pmos_slvt nfin=20 delvtrand={mismatch*agauss(0,0.01/sqrt(20),1)}  $ as wide as its source, leaves the stack headroom for 3.7 MHz/mV of pushing at ss
Nrange2_s1 range2_st pico vdd vdd pmos_slvt nfin=40 delvtrand={mismatch*agauss(0,0.01/sqrt(40),1)}   $ irange2 weight 4 units, stacked
Nrange2_s2 base2 pico range2_st vdd pmos_slvt nfin=40 delvtrand={mismatch*agauss(0,0.01/sqrt(40),1)} $ lower half of the stack
Nrange2_w vctl rsel2 base2 vdd pmos_slvt nfin=40 delvtrand={mismatch*agauss(0,0.01/sqrt(40),1)}  $ as wide as its source, leaves the stack headroom for 3.7 MHz/mV of pushing at ss

* gate range units with en
Nsel0_pa rsel0 irange0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nsel0_pb rsel0 en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nsel0_na rsel0 irange0 sel0_mid vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, static logic
Nsel0_nb sel0_mid en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Nsel1_pa rsel1 irange1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nsel1_pb rsel1 en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nsel1_na rsel1 irange1 sel1_mid vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, static logic
Nsel1_nb sel1_mid en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic
Nsel2_pa rsel2 irange2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}     $ minimum, static logic
Nsel2_pb rsel2 en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ minimum, static logic
Nsel2_na rsel2 irange2 sel2_mid vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ minimum, static logic
Nsel2_nb sel2_mid en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}       $ minimum, static logic

* chain ring stages, crossed at the last
Nring_op0_p op0 op3 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_op0_n op0 op3 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_on0_p on0 on3 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_on0_n on0 on3 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_op1_p op1 on0 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_op1_n op1 on0 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_on1_p on1 op0 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_on1_n on1 op0 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_op2_p op2 on1 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_op2_n op2 on1 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_on2_p on2 op1 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_on2_n on2 op1 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_op3_p op3 on2 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_op3_n op3 on2 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up
Nring_on3_p on3 op2 vctl vdd pmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}    $ puts vctl near 0.37 V at 5 GHz
Nring_on3_n on3 op2 vss vss nmos_slvt nfin=24 delvtrand={mismatch*agauss(0,0.01/sqrt(24),1)}     $ matched to the pull-up

* couple each pair
Nlatch_op0_p op0 on0 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_op0_n op0 on0 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_on0_p on0 op0 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_on0_n on0 op0 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_op1_p op1 on1 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_op1_n op1 on1 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_on1_p on1 op1 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_on1_n on1 op1 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_op2_p op2 on2 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_op2_n op2 on2 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_on2_p on2 op2 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_on2_n on2 op2 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_op3_p op3 on3 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_op3_n op3 on3 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage
Nlatch_on3_p on3 op3 vctl vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}   $ two thirds of the stage, so the in-phase state is unstable
Nlatch_on3_n on3 op3 vss vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}    $ two thirds of the stage

* stop the ring while en is low
Nstop op0 enb vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}              $ overrides one stage fed only by the DAC current

* invert band bits
Nbandinv0_p bandb0 band0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv0_n bandb0 band0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv1_p bandb1 band1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv1_n bandb1 band1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv2_p bandb2 band2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv2_n bandb2 band2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv3_p bandb3 band3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic
Nbandinv3_n bandb3 band3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}   $ minimum, static logic

* load every ring node
Cfix_op0 op0 vss {2.2f*cscale}
Cfix_op1 op1 vss {2.2f*cscale}
Cfix_op2 op2 vss {2.2f*cscale}
Cfix_op3 op3 vss {2.2f*cscale}
Cfix_on0 on0 vss {2.2f*cscale}
Cfix_on1 on1 vss {2.2f*cscale}
Cfix_on2 on2 vss {2.2f*cscale}
Cfix_on3 on3 vss {2.2f*cscale}

* switch band capacitors
* The switch sits at the bottom plate so that its gate sees the full supply.
Cband_op0_0 op0 bot_op0_0 {1.3f*cscale}
Nband_op0_0 bot_op0_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op0_1 op0 bot_op0_1 {2.6f*cscale}
Nband_op0_1 bot_op0_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op0_2 op0 bot_op0_2 {5.2f*cscale}
Nband_op0_2 bot_op0_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op0_3 op0 bot_op0_3 {10.4f*cscale}
Nband_op0_3 bot_op0_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op1_0 op1 bot_op1_0 {1.3f*cscale}
Nband_op1_0 bot_op1_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op1_1 op1 bot_op1_1 {2.6f*cscale}
Nband_op1_1 bot_op1_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op1_2 op1 bot_op1_2 {5.2f*cscale}
Nband_op1_2 bot_op1_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op1_3 op1 bot_op1_3 {10.4f*cscale}
Nband_op1_3 bot_op1_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op2_0 op2 bot_op2_0 {1.3f*cscale}
Nband_op2_0 bot_op2_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op2_1 op2 bot_op2_1 {2.6f*cscale}
Nband_op2_1 bot_op2_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op2_2 op2 bot_op2_2 {5.2f*cscale}
Nband_op2_2 bot_op2_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op2_3 op2 bot_op2_3 {10.4f*cscale}
Nband_op2_3 bot_op2_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op3_0 op3 bot_op3_0 {1.3f*cscale}
Nband_op3_0 bot_op3_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op3_1 op3 bot_op3_1 {2.6f*cscale}
Nband_op3_1 bot_op3_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op3_2 op3 bot_op3_2 {5.2f*cscale}
Nband_op3_2 bot_op3_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_op3_3 op3 bot_op3_3 {10.4f*cscale}
Nband_op3_3 bot_op3_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on0_0 on0 bot_on0_0 {1.3f*cscale}
Nband_on0_0 bot_on0_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on0_1 on0 bot_on0_1 {2.6f*cscale}
Nband_on0_1 bot_on0_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on0_2 on0 bot_on0_2 {5.2f*cscale}
Nband_on0_2 bot_on0_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on0_3 on0 bot_on0_3 {10.4f*cscale}
Nband_on0_3 bot_on0_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on1_0 on1 bot_on1_0 {1.3f*cscale}
Nband_on1_0 bot_on1_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on1_1 on1 bot_on1_1 {2.6f*cscale}
Nband_on1_1 bot_on1_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on1_2 on1 bot_on1_2 {5.2f*cscale}
Nband_on1_2 bot_on1_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on1_3 on1 bot_on1_3 {10.4f*cscale}
Nband_on1_3 bot_on1_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on2_0 on2 bot_on2_0 {1.3f*cscale}
Nband_on2_0 bot_on2_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on2_1 on2 bot_on2_1 {2.6f*cscale}
Nband_on2_1 bot_on2_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on2_2 on2 bot_on2_2 {5.2f*cscale}
Nband_on2_2 bot_on2_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on2_3 on2 bot_on2_3 {10.4f*cscale}
Nband_on2_3 bot_on2_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on3_0 on3 bot_on3_0 {1.3f*cscale}
Nband_on3_0 bot_on3_0 bandb0 vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on3_1 on3 bot_on3_1 {2.6f*cscale}
Nband_on3_1 bot_on3_1 bandb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on3_2 on3 bot_on3_2 {5.2f*cscale}
Nband_on3_2 bot_on3_2 bandb2 vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ fin count follows the capacitor, near 4 ps RC
Cband_on3_3 on3 bot_on3_3 {10.4f*cscale}
Nband_on3_3 bot_on3_3 bandb3 vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ fin count follows the capacitor, near 4 ps RC

* decouple control node
Cvctl vctl vss {300f*cscale}

* add wire load
Cw_enb enb vss {0.15f*wire}
Cw_base_a base_a vss {0.15f*wire}
Cw_base0 base0 vss {0.15f*wire}
Cw_base1 base1 vss {0.15f*wire}
Cw_base2 base2 vss {0.15f*wire}
Cw_rsel0 rsel0 vss {0.15f*wire}
Cw_rsel1 rsel1 vss {0.15f*wire}
Cw_rsel2 rsel2 vss {0.15f*wire}
Cw_sel0_mid sel0_mid vss {0.15f*wire}
Cw_sel1_mid sel1_mid vss {0.15f*wire}
Cw_sel2_mid sel2_mid vss {0.15f*wire}
Cw_bandb0 bandb0 vss {0.15f*wire}
Cw_bandb1 bandb1 vss {0.15f*wire}
Cw_bandb2 bandb2 vss {0.15f*wire}
Cw_bandb3 bandb3 vss {0.15f*wire}
Cw_bot_op0_0 bot_op0_0 vss {0.15f*wire}
Cw_bot_op0_1 bot_op0_1 vss {0.15f*wire}
Cw_bot_op0_2 bot_op0_2 vss {0.15f*wire}
Cw_bot_op0_3 bot_op0_3 vss {0.15f*wire}
Cw_bot_op1_0 bot_op1_0 vss {0.15f*wire}
Cw_bot_op1_1 bot_op1_1 vss {0.15f*wire}
Cw_bot_op1_2 bot_op1_2 vss {0.15f*wire}
Cw_bot_op1_3 bot_op1_3 vss {0.15f*wire}
Cw_bot_op2_0 bot_op2_0 vss {0.15f*wire}
Cw_bot_op2_1 bot_op2_1 vss {0.15f*wire}
Cw_bot_op2_2 bot_op2_2 vss {0.15f*wire}
Cw_bot_op2_3 bot_op2_3 vss {0.15f*wire}
Cw_bot_op3_0 bot_op3_0 vss {0.15f*wire}
Cw_bot_op3_1 bot_op3_1 vss {0.15f*wire}
Cw_bot_op3_2 bot_op3_2 vss {0.15f*wire}
Cw_bot_op3_3 bot_op3_3 vss {0.15f*wire}
Cw_bot_on0_0 bot_on0_0 vss {0.15f*wire}
Cw_bot_on0_1 bot_on0_1 vss {0.15f*wire}
Cw_bot_on0_2 bot_on0_2 vss {0.15f*wire}
Cw_bot_on0_3 bot_on0_3 vss {0.15f*wire}
Cw_bot_on1_0 bot_on1_0 vss {0.15f*wire}
Cw_bot_on1_1 bot_on1_1 vss {0.15f*wire}
Cw_bot_on1_2 bot_on1_2 vss {0.15f*wire}
Cw_bot_on1_3 bot_on1_3 vss {0.15f*wire}
Cw_bot_on2_0 bot_on2_0 vss {0.15f*wire}
Cw_bot_on2_1 bot_on2_1 vss {0.15f*wire}
Cw_bot_on2_2 bot_on2_2 vss {0.15f*wire}
Cw_bot_on2_3 bot_on2_3 vss {0.15f*wire}
Cw_bot_on3_0 bot_on3_0 vss {0.15f*wire}
Cw_bot_on3_1 bot_on3_1 vss {0.15f*wire}
Cw_bot_on3_2 bot_on3_2 vss {0.15f*wire}
Cw_bot_on3_3 bot_on3_3 vss {0.15f*wire}
Cw_base_st base_st vss {0.15f*wire}
Cw_range0_st range0_st vss {0.15f*wire}
Cw_range1_st range1_st vss {0.15f*wire}
Cw_range2_st range2_st vss {0.15f*wire}

.ends ico
