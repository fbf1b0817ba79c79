* Beta-multiplier bias

.subckt bias en pbias nbias pico ptdc vdd vss

* invert enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                               $ minimum, static logic
Nen_n enb en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                               $ minimum, static logic

* mirror core branches
Ncore_p1 core_p1_1 pgate vdd vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}              $ 8 x 512 fins for 0.16 mV of offset, slvt keeps pgate above the amplifier tail
Ncore_p1_2 core_p1_2 pgate core_p1_1 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_3 core_p1_3 pgate core_p1_2 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_4 core_p1_4 pgate core_p1_3 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_5 core_p1_5 pgate core_p1_4 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_6 core_p1_6 pgate core_p1_5 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_7 core_p1_7 pgate core_p1_6 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p1_8 ngate pgate core_p1_7 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}          $ rest of the eight-device stack
Ncore_p2 core_p2_1 pgate vdd vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}              $ matched to Ncore_p1
Ncore_p2_2 core_p2_2 pgate core_p2_1 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_3 core_p2_3 pgate core_p2_2 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_4 core_p2_4 pgate core_p2_3 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_5 core_p2_5 pgate core_p2_4 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_6 core_p2_6 pgate core_p2_5 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_7 core_p2_7 pgate core_p2_6 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}      $ rest of the eight-device stack
Ncore_p2_8 sense pgate core_p2_7 vdd pmos_slvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}          $ rest of the eight-device stack

* set core current from the threshold step and the fin ratio
Ncore_n1 core_n1_1 ngate vss vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}               $ 8 x 512 fins at 0.1 uA a fin, rvt sits 130 mV above Ncore_n2
Ncore_n1_2 core_n1_2 ngate core_n1_1 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_3 core_n1_3 ngate core_n1_2 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_4 core_n1_4 ngate core_n1_3 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_5 core_n1_5 ngate core_n1_4 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_6 core_n1_6 ngate core_n1_5 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_7 core_n1_7 ngate core_n1_6 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}       $ rest of the eight-device stack
Ncore_n1_8 ngate ngate core_n1_7 vss nmos_rvt nfin=512 delvtrand={mismatch*agauss(0,0.01/sqrt(512),1)}           $ rest of the eight-device stack
Ncore_n2 core_n2_1 ngate core_s vss nmos_slvt nfin=2048 delvtrand={mismatch*agauss(0,0.01/sqrt(2048),1)}         $ 16 times the width of Ncore_n1, sets the temperature slope
Ncore_n2_2 sense ngate core_n2_1 vss nmos_slvt nfin=2048 delvtrand={mismatch*agauss(0,0.01/sqrt(2048),1)}        $ second half of the stack
Rcore core_s vss {4k*rscale}

* hold sense at ngate
Namp_tail amp_tail ngate vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                   $ about 1 uA from the core line
Namp_p amp_mirror sense amp_tail vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}             $ lvt leaves 0.15 V on the tail
Namp_n pgate ngate amp_tail vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}                  $ matched input
Namp_ld amp_mirror amp_mirror vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}             $ load mirror
Namp_lo pgate amp_mirror vdd vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}                  $ load mirror
Cmiller pgate sense {500f*cscale}                                                                                $ damps the loop through pgate and sense
Cpgate pgate vdd {200f*cscale}                                                                                   $ holds pgate to the supply at high frequency

* power down while en is low
Noff_p pgate en vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                            $ only holds the gate line
Noff_n ngate enb vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                           $ only holds the gate line
Noff_pbias pbias en vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                        $ only holds the gate line
Noff_nbias nbias enb vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                       $ only holds the gate line

* kick core while ngate or sense is low
Nkick_pe kick_top enb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                      $ weak pull-up, two in series
Nkick_pf kick_mid enb kick_top vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                 $ weak pull-up, two in series
Nkick_pa kick ngate kick_mid vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                   $ weak pull-up
Nkick_pb kick sense kick_mid vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                   $ weak pull-up
Nkick_na kick ngate kick_low vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}                  $ strong pull-down, trips near 0.2 V
Nkick_nb kick_low sense vss vss nmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}                   $ strong pull-down, trips near 0.2 V
Nkick_ne kick enb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                          $ minimum, static logic
Nkick pgate kick vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                           $ pulls pgate down at start

* derive nbias
Nnb_p nb_p_1 pgate vdd vdd pmos_slvt nfin=226 delvtrand={mismatch*agauss(0,0.01/sqrt(226),1)}                    $ 46 uA at tt, four fins of 11.5 uA
Nnb_p_2 nb_p_2 pgate nb_p_1 vdd pmos_slvt nfin=226 delvtrand={mismatch*agauss(0,0.01/sqrt(226),1)}               $ rest of the stack
Nnb_p_3 nb_p_3 pgate nb_p_2 vdd pmos_slvt nfin=226 delvtrand={mismatch*agauss(0,0.01/sqrt(226),1)}               $ rest of the stack
Nnb_p_4 nbias pgate nb_p_3 vdd pmos_slvt nfin=226 delvtrand={mismatch*agauss(0,0.01/sqrt(226),1)}                $ rest of the stack
Nnb_d nbias nbias vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}                          $ unstacked diode, the port's unit fin

* derive pbias
Npb_n pb_n_1 ngate vss vss nmos_rvt nfin=258 delvtrand={mismatch*agauss(0,0.01/sqrt(258),1)}                     $ 40 uA at tt, four fins of 10 uA
Npb_n_2 pb_n_2 ngate pb_n_1 vss nmos_rvt nfin=258 delvtrand={mismatch*agauss(0,0.01/sqrt(258),1)}                $ rest of the stack
Npb_n_3 pb_n_3 ngate pb_n_2 vss nmos_rvt nfin=258 delvtrand={mismatch*agauss(0,0.01/sqrt(258),1)}                $ rest of the stack
Npb_n_4 pbias ngate pb_n_3 vss nmos_rvt nfin=258 delvtrand={mismatch*agauss(0,0.01/sqrt(258),1)}                 $ rest of the stack
Npb_d pbias pbias vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}                          $ unstacked diode, the port's unit fin

* mirror pico branch
Nico_n pico_sink_1 ngate vss vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}             $ same density as the core diode, 255 uA at tt
Nico_n_2 pico_sink_2 ngate pico_sink_1 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_3 pico_sink_3 ngate pico_sink_2 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_4 pico_sink_4 ngate pico_sink_3 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_5 pico_sink_5 ngate pico_sink_4 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_6 pico_sink_6 ngate pico_sink_5 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_7 pico_sink_7 ngate pico_sink_6 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}   $ rest of the eight-device stack
Nico_n_8 picod ngate pico_sink_7 vss nmos_rvt nfin=2490 delvtrand={mismatch*agauss(0,0.01/sqrt(2490),1)}         $ rest of the eight-device stack
Nico_p1 picod_pst picod vdd vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,0.01/sqrt(64),1)}                 $ same density as the stacked ICO base sources
Nico_p2 picod picod picod_pst vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0,0.01/sqrt(64),1)}               $ lower half of the stack

* filter pico, bypassed at start-up
Rico picod pico {8Meg*rscale}                                                                                    $ large resistor for low filter noise at little area
Cico pico vdd {2p*cscale}
Nbypass_n pico fast picod vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}                   $ shorts the filter resistor during start-up
Nbypass_p pico slow picod vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}                   $ passes the high pico levels of the start
Rdelay en delay {500k*rscale}
Cdelay delay vss {200f*cscale}
Ndelay_p fast delay vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                        $ minimum, static logic
Ndelay_n fast delay vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                        $ minimum, static logic
Nslow_p slow fast vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                          $ minimum, static logic
Nslow_n slow fast vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}                          $ minimum, static logic

* mirror ptdc branch
Ntdc_n tdc_sink_1 ngate vss vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}                $ same density as the core diode, eight TDC units
Ntdc_n_2 tdc_sink_2 ngate tdc_sink_1 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_3 tdc_sink_3 ngate tdc_sink_2 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_4 tdc_sink_4 ngate tdc_sink_3 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_5 tdc_sink_5 ngate tdc_sink_4 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_6 tdc_sink_6 ngate tdc_sink_5 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_7 tdc_sink_7 ngate tdc_sink_6 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}       $ rest of the eight-device stack
Ntdc_n_8 ptdc ngate tdc_sink_7 vss nmos_rvt nfin=780 delvtrand={mismatch*agauss(0,0.01/sqrt(780),1)}        $ rest of the eight-device stack
Ntdc_p tdc_mid ptdc vdd vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}                 $ eight unit stacks as one long stack
Ntdc_p_2 tdc_mid_2 ptdc tdc_mid vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}         $ rest of the stack
Ntdc_p_3 tdc_mid_3 ptdc tdc_mid_2 vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}       $ rest of the stack
Ntdc_p_4 ptdc ptdc tdc_mid_3 vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}       $ rest of the stack
Ctdc ptdc vdd {200f*cscale}

* add wire load
Cw_enb enb vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_sense sense vss {0.15f*wire}
Cw_core_s core_s vss {0.15f*wire}
Cw_amp_tail amp_tail vss {0.15f*wire}
Cw_amp_mirror amp_mirror vss {0.15f*wire}
Cw_kick_top kick_top vss {0.15f*wire}
Cw_kick_mid kick_mid vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
Cw_kick_low kick_low vss {0.15f*wire}
Cw_picod picod vss {0.15f*wire}
Cw_picod_pst picod_pst vss {0.15f*wire}
Cw_delay delay vss {0.15f*wire}
Cw_fast fast vss {0.15f*wire}
Cw_slow slow vss {0.15f*wire}
Cw_core_p1_1 core_p1_1 vss {0.15f*wire}
Cw_core_p1_2 core_p1_2 vss {0.15f*wire}
Cw_core_p1_3 core_p1_3 vss {0.15f*wire}
Cw_core_p1_4 core_p1_4 vss {0.15f*wire}
Cw_core_p1_5 core_p1_5 vss {0.15f*wire}
Cw_core_p1_6 core_p1_6 vss {0.15f*wire}
Cw_core_p1_7 core_p1_7 vss {0.15f*wire}
Cw_core_p2_1 core_p2_1 vss {0.15f*wire}
Cw_core_p2_2 core_p2_2 vss {0.15f*wire}
Cw_core_p2_3 core_p2_3 vss {0.15f*wire}
Cw_core_p2_4 core_p2_4 vss {0.15f*wire}
Cw_core_p2_5 core_p2_5 vss {0.15f*wire}
Cw_core_p2_6 core_p2_6 vss {0.15f*wire}
Cw_core_p2_7 core_p2_7 vss {0.15f*wire}
Cw_core_n1_1 core_n1_1 vss {0.15f*wire}
Cw_core_n1_2 core_n1_2 vss {0.15f*wire}
Cw_core_n1_3 core_n1_3 vss {0.15f*wire}
Cw_core_n1_4 core_n1_4 vss {0.15f*wire}
Cw_core_n1_5 core_n1_5 vss {0.15f*wire}
Cw_core_n1_6 core_n1_6 vss {0.15f*wire}
Cw_core_n1_7 core_n1_7 vss {0.15f*wire}
Cw_core_n2_1 core_n2_1 vss {0.15f*wire}
Cw_nb_p_1 nb_p_1 vss {0.15f*wire}
Cw_nb_p_2 nb_p_2 vss {0.15f*wire}
Cw_nb_p_3 nb_p_3 vss {0.15f*wire}
Cw_pb_n_1 pb_n_1 vss {0.15f*wire}
Cw_pb_n_2 pb_n_2 vss {0.15f*wire}
Cw_pb_n_3 pb_n_3 vss {0.15f*wire}
Cw_pico_sink_1 pico_sink_1 vss {0.15f*wire}
Cw_pico_sink_2 pico_sink_2 vss {0.15f*wire}
Cw_pico_sink_3 pico_sink_3 vss {0.15f*wire}
Cw_pico_sink_4 pico_sink_4 vss {0.15f*wire}
Cw_pico_sink_5 pico_sink_5 vss {0.15f*wire}
Cw_pico_sink_6 pico_sink_6 vss {0.15f*wire}
Cw_pico_sink_7 pico_sink_7 vss {0.15f*wire}
Cw_tdc_sink_1 tdc_sink_1 vss {0.15f*wire}
Cw_tdc_sink_2 tdc_sink_2 vss {0.15f*wire}
Cw_tdc_sink_3 tdc_sink_3 vss {0.15f*wire}
Cw_tdc_sink_4 tdc_sink_4 vss {0.15f*wire}
Cw_tdc_sink_5 tdc_sink_5 vss {0.15f*wire}
Cw_tdc_sink_6 tdc_sink_6 vss {0.15f*wire}
Cw_tdc_sink_7 tdc_sink_7 vss {0.15f*wire}
Cw_tdc_mid tdc_mid vss {0.15f*wire}
Cw_tdc_mid_2 tdc_mid_2 vss {0.15f*wire}
Cw_tdc_mid_3 tdc_mid_3 vss {0.15f*wire}

.ends bias
