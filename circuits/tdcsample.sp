* TDC sampler and control

.subckt tdcsample up dn both ref cal ptdc range0 range1 trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13
+ raw14 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27
+ raw28 raw29 raw30 raw31 raw32 raw33 raw34 raw35 raw36 raw37 raw38 raw39 raw40 raw41
+ vdd vss

* Mirror the ring bias
NP_range0_inv range0b range0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NN_range0_inv range0b range0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NP_range1_inv range1b range1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NN_range1_inv range1b range1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NP_ref_top ref_mid ptdc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NP_ref_bot nref ptdc ref_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NP_range0_sw range0_top range0b vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NP_range0_a range0_mid ptdc range0_top vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NP_range0_b nref ptdc range0_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NP_range1_sw range1_top range1b vdd vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ as in the ring
NP_range1_a range1_mid ptdc range1_top vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ as in the ring
NP_range1_b nref ptdc range1_mid vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ as in the ring
NN_ref_diode nref nref vss vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ as in the ring
NN_base psrc nref base_src vss nmos_rvt nfin=23 delvtrand={mismatch*agauss(0,0.01/sqrt(23),1)} $ as in the ring
NN_base_sw base_src vdd vss vss nmos_rvt nfin=23 delvtrand={mismatch*agauss(0,0.01/sqrt(23),1)} $ as in the ring
NN_trim0 psrc nref trim_src0 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NN_trim0_sw trim_src0 trim0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ as in the ring
NN_trim1 psrc nref trim_src1 vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NN_trim1_sw trim_src1 trim1 vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ as in the ring
NN_trim2 psrc nref trim_src2 vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ as in the ring
NN_trim2_sw trim_src2 trim2 vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ as in the ring
NN_trim3 psrc nref trim_src3 vss nmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ as in the ring
NN_trim3_sw trim_src3 trim3 vss vss nmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ as in the ring
NN_trim4 psrc nref trim_src4 vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ as in the ring
NN_trim4_sw trim_src4 trim4 vss vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ as in the ring
NP_diode psrc psrc vdd vdd pmos_rvt nfin=10 delvtrand={mismatch*agauss(0,0.01/sqrt(10),1)} $ as in the ring

* Accept a start while armed
NP_cal_inv calb cal vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cal_inv calb cal vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_nor_0 start_nor_s0 up vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_nor_1 upor_b dn start_nor_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_nor_0 upor_b up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_nor_1 upor_b dn vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_upor_inv upor upor_b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_upor_inv upor upor_b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
* In calibration every rising edge of ref is a start candidate.
NP_start_sel_0 start_sel_s0 calb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_sel_1 start_sel_s0 upor vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_sel_2 startb cal start_sel_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_sel_3 startb ref start_sel_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_sel_0 startb calb start_sel_n0 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_sel_1 start_sel_n0 upor vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_sel_2 startb cal start_sel_n1 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_sel_3 start_sel_n1 ref vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_inv start startb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_inv start startb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_set_0 arm_set_s0 start vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_set_1 arm_set_s1 started arm_set_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_set_2 arm_s clear arm_set_s1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_set_0 arm_s start vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_set_1 arm_s started vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_set_2 arm_s clear vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_q_0 arm_q_s0 started vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_q_1 armed armedb arm_q_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_q_0 armed started vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_q_1 armed armedb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_qb_0 arm_qb_s0 arm_s vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_arm_qb_1 armedb armed arm_qb_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_qb_0 armedb arm_s vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_arm_qb_1 armedb armed vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_set_0 start_set_s0 startb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_start_set_1 started_s armedb start_set_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_set_0 started_s startb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_start_set_1 started_s armedb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_started_q_0 started_q_s0 clear vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_started_q_1 started startedb started_q_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_started_q_0 started clear vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_started_q_1 started startedb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_started_qb_0 started_qb_s0 started_s vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_started_qb_1 startedb started started_qb_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_started_qb_0 startedb started_s vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_started_qb_1 startedb started vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum

* Accept a stop with its start
* Armed is still set while a start that came with both is being latched, so the stop is kept.
NP_stop_gate_0 stop_gate_s0 started vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stop_gate_1 stop_blocked armed stop_gate_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stop_gate_0 stop_blocked started vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stop_gate_1 stop_blocked armed vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
* In calibration the stop is the next rising edge of ref, taken once ref has fallen after the start.
NP_ref_inv refb ref vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_ref_inv refb ref vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_set_0 seen_set_s0 calb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_set_1 seen_set_s1 startedb seen_set_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_set_2 seen_s ref seen_set_s1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_set_0 seen_s calb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_set_1 seen_s startedb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_set_2 seen_s ref vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_q_0 seen_q_s0 clear vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_q_1 seen seenb seen_q_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_q_0 seen clear vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_q_1 seen seenb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_qb_0 seen_qb_s0 seen_s vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_seen_qb_1 seenb seen seen_qb_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_qb_0 seenb seen_s vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_seen_qb_1 seenb seen vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stop_sel_0 stop_sel_s0 calb vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NP_stop_sel_1 stop_sel_s0 both vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NP_stop_sel_2 bothb ref stop_sel_s0 vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NP_stop_sel_3 bothb seen stop_sel_s0 vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NN_stop_sel_0 bothb calb stop_sel_n0 vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NN_stop_sel_1 stop_sel_n0 both vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NN_stop_sel_2 bothb ref stop_sel_n1 vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NN_stop_sel_3 stop_sel_n1 seen vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ passes a 40 ps both pulse at ss
NP_stop_set_0 stop_set_s0 bothb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stop_set_1 stopped_s stop_blocked stop_set_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stop_set_0 stopped_s bothb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stop_set_1 stopped_s stop_blocked vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stopped_q_0 stopped_q_s0 clear vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stopped_q_1 stopped stoppedb stopped_q_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stopped_q_0 stopped clear vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stopped_q_1 stopped stoppedb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stopped_qb_0 stopped_qb_s0 stopped_s vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_stopped_qb_1 stoppedb stopped stopped_qb_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stopped_qb_0 stoppedb stopped_s vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_stopped_qb_1 stoppedb stopped vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum

* Delay rising edges
* Each cell ramps a capacitor with one fin of the replica current, which tracks the trimmed
* step, and pulls it down fast, so the sampler clears quickly. The loads are capacitors because
* MOS gate loads with drain, source and body on vss left singular nodes in the transistor loop.
NP_dly_stop_in dly_stop_x stopped vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_stop_in dly_stop_x stopped vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_stop_src stop_late psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_stop_pd stop_late dly_stop_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_stop_late stop_late vss {0.12f*cscale}
NP_dly_start_b_in dly_start_b_x started vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_start_b_in dly_start_b_x started vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_start_b_src start_b psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_start_b_pd start_b dly_start_b_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_start_b start_b vss {0.67f*cscale}
NP_dly_start_c_in dly_start_c_x start_b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_start_c_in dly_start_c_x start_b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_start_c_src start_c psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_start_c_pd start_c dly_start_c_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_start_c start_c vss {0.77f*cscale}
NP_dly_stop_b_in dly_stop_b_x stop_late vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_stop_b_in dly_stop_b_x stop_late vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_stop_b_src stop_b psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_stop_b_pd stop_b dly_stop_b_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_stop_b stop_b vss {0.67f*cscale}
NP_dly_stop_c_in dly_stop_c_x stop_b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_stop_c_in dly_stop_c_x stop_b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_stop_c_src stop_c psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_stop_c_pd stop_c dly_stop_c_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_stop_c stop_c vss {0.77f*cscale}
NP_dly_done_in dly_done_x stop_c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_done_in dly_done_x stop_c vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_done_src done_on psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_done_pd done_on dly_done_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_done_on done_on vss {0.55f*cscale}
NP_dly_clear_in dly_clear_x done_on vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_dly_clear_in dly_clear_x done_on vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_dly_clear_src done_off psrc vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ one replica fin of current
NN_dly_clear_pd done_off dly_clear_x vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ discharges the load fast
C_dly_done_off done_off vss {1.05f*cscale}

* Make done and clear
NP_done_on_inv done_onb done_on vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_done_on_inv done_onb done_on vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clear_inv1 clearb done_off vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clear_inv1 clearb done_off vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clear_inv2 clear clearb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clear_inv2 clear clearb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_done_nor_0 done_nor_s0 done_onb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_done_nor_1 raw41 clear done_nor_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_done_nor_0 raw41 done_onb vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_done_nor_1 raw41 clear vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum

* Buffer the sample clocks
NP_clk_start_1 clk_start_a_n started vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ first of the bank clock buffer
NN_clk_start_1 clk_start_a_n started vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ first of the bank clock buffer
NP_clk_start_2 clk_start_a clk_start_a_n vdd vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ drives 8 SAFF and 4 TSPC clocks
NN_clk_start_2 clk_start_a clk_start_a_n vss vss nmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ drives 8 SAFF and 4 TSPC clocks
NP_clk_start_b1 clk_start_b_n start_b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clk_start_b1 clk_start_b_n start_b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clk_start_b2 clk_start_b clk_start_b_n vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NN_clk_start_b2 clk_start_b clk_start_b_n vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NP_clk_start_c1 clk_start_c_n start_c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clk_start_c1 clk_start_c_n start_c vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clk_start_c2 clk_start_c clk_start_c_n vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NN_clk_start_c2 clk_start_c clk_start_c_n vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NP_clk_stop_1 clk_stop_a_n stop_late vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ first of the bank clock buffer
NN_clk_stop_1 clk_stop_a_n stop_late vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ first of the bank clock buffer
NP_clk_stop_2 clk_stop_a clk_stop_a_n vdd vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ drives 8 SAFF and 4 TSPC clocks
NN_clk_stop_2 clk_stop_a clk_stop_a_n vss vss nmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ drives 8 SAFF and 4 TSPC clocks
NP_clk_stop_b1 clk_stop_b_n stop_b vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clk_stop_b1 clk_stop_b_n stop_b vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clk_stop_b2 clk_stop_b clk_stop_b_n vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NN_clk_stop_b2 clk_stop_b clk_stop_b_n vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NP_clk_stop_c1 clk_stop_c_n stop_c vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_clk_stop_c1 clk_stop_c_n stop_c vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_clk_stop_c2 clk_stop_c clk_stop_c_n vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks
NN_clk_stop_c2 clk_stop_c clk_stop_c_n vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ drives 4 TSPC clocks

* Count ring cycles
NP_cnt_clk cnt_clk p7 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ switches near the p7 and n7 crossing
NN_cnt_clk cnt_clk p7 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ switches near the p7 and n7 crossing
* Count bit i is the complement of cnt_o<i>.
X_cnt0 cnt_clk cnt_o0 cnt_o0 vdd vss tspc_dff
X_cnt1 cnt_clk cnt_d1 cnt_o1 vdd vss tspc_dff
X_cnt2 cnt_clk cnt_d2 cnt_o2 vdd vss tspc_dff
X_cnt3 cnt_clk cnt_d3 cnt_o3 vdd vss tspc_dff

* Form the next count
NP_cnt_n0 cnt_n0 cnt_o0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_n0 cnt_n0 cnt_o0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_n1 cnt_n1 cnt_o1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_n1 cnt_n1 cnt_o1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_n2 cnt_n2 cnt_o2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_n2 cnt_n2 cnt_o2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_n3 cnt_n3 cnt_o3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_n3 cnt_n3 cnt_o3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k2_0 cnt_k2_s0 cnt_o1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k2_1 cnt_k2 cnt_o0 cnt_k2_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k2_0 cnt_k2 cnt_o1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k2_1 cnt_k2 cnt_o0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k2n cnt_k2n cnt_k2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k2n cnt_k2n cnt_k2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k3_0 cnt_k3_s0 cnt_o2 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k3_1 cnt_k3 cnt_k2n cnt_k3_s0 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k3_0 cnt_k3 cnt_o2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k3_1 cnt_k3 cnt_k2n vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_k3n cnt_k3n cnt_k3 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_k3n cnt_k3n cnt_k3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_t1 cnt_d1 cnt_o0 cnt_n1 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_t1 cnt_d1 cnt_n0 cnt_n1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_h1 cnt_d1 cnt_n0 cnt_o1 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_h1 cnt_d1 cnt_o0 cnt_o1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_t2 cnt_d2 cnt_k2n cnt_n2 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_t2 cnt_d2 cnt_k2 cnt_n2 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_h2 cnt_d2 cnt_k2 cnt_o2 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_h2 cnt_d2 cnt_k2n cnt_o2 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_t3 cnt_d3 cnt_k3n cnt_n3 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_t3 cnt_d3 cnt_k3 cnt_n3 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_cnt_h3 cnt_d3 cnt_k3 cnt_o3 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_cnt_h3 cnt_d3 cnt_k3n cnt_o3 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum

* Sample the ring phases
X_start_phase0 clk_start_a p0 n0 raw0 vdd vss saff
X_start_phase1 clk_start_a p1 n1 raw1 vdd vss saff
X_start_phase2 clk_start_a p2 n2 raw2 vdd vss saff
X_start_phase3 clk_start_a p3 n3 raw3 vdd vss saff
X_start_phase4 clk_start_a p4 n4 raw4 vdd vss saff
X_start_phase5 clk_start_a p5 n5 raw5 vdd vss saff
X_start_phase6 clk_start_a p6 n6 raw6 vdd vss saff
X_start_phase7 clk_start_a p7 n7 raw7 vdd vss saff
X_stop_phase0 clk_stop_a p0 n0 raw20 vdd vss saff
X_stop_phase1 clk_stop_a p1 n1 raw21 vdd vss saff
X_stop_phase2 clk_stop_a p2 n2 raw22 vdd vss saff
X_stop_phase3 clk_stop_a p3 n3 raw23 vdd vss saff
X_stop_phase4 clk_stop_a p4 n4 raw24 vdd vss saff
X_stop_phase5 clk_stop_a p5 n5 raw25 vdd vss saff
X_stop_phase6 clk_stop_a p6 n6 raw26 vdd vss saff
X_stop_phase7 clk_stop_a p7 n7 raw27 vdd vss saff

* Sample the counter
* The sample flip-flops invert, so each output is the true count bit.
X_start_count_a0 clk_start_a cnt_o0 raw8 vdd vss tspc_dff
X_start_count_a1 clk_start_a cnt_o1 raw9 vdd vss tspc_dff
X_start_count_a2 clk_start_a cnt_o2 raw10 vdd vss tspc_dff
X_start_count_a3 clk_start_a cnt_o3 raw11 vdd vss tspc_dff
X_start_count_b0 clk_start_b cnt_o0 raw12 vdd vss tspc_dff
X_start_count_b1 clk_start_b cnt_o1 raw13 vdd vss tspc_dff
X_start_count_b2 clk_start_b cnt_o2 raw14 vdd vss tspc_dff
X_start_count_b3 clk_start_b cnt_o3 raw15 vdd vss tspc_dff
X_start_count_c0 clk_start_c cnt_o0 raw16 vdd vss tspc_dff
X_start_count_c1 clk_start_c cnt_o1 raw17 vdd vss tspc_dff
X_start_count_c2 clk_start_c cnt_o2 raw18 vdd vss tspc_dff
X_start_count_c3 clk_start_c cnt_o3 raw19 vdd vss tspc_dff
X_stop_count_a0 clk_stop_a cnt_o0 raw28 vdd vss tspc_dff
X_stop_count_a1 clk_stop_a cnt_o1 raw29 vdd vss tspc_dff
X_stop_count_a2 clk_stop_a cnt_o2 raw30 vdd vss tspc_dff
X_stop_count_a3 clk_stop_a cnt_o3 raw31 vdd vss tspc_dff
X_stop_count_b0 clk_stop_b cnt_o0 raw32 vdd vss tspc_dff
X_stop_count_b1 clk_stop_b cnt_o1 raw33 vdd vss tspc_dff
X_stop_count_b2 clk_stop_b cnt_o2 raw34 vdd vss tspc_dff
X_stop_count_b3 clk_stop_b cnt_o3 raw35 vdd vss tspc_dff
X_stop_count_c0 clk_stop_c cnt_o0 raw36 vdd vss tspc_dff
X_stop_count_c1 clk_stop_c cnt_o1 raw37 vdd vss tspc_dff
X_stop_count_c2 clk_stop_c cnt_o2 raw38 vdd vss tspc_dff
X_stop_count_c3 clk_stop_c cnt_o3 raw39 vdd vss tspc_dff

* Decide the sign
* Up is compared with its complement, both delayed by inverters, to offset the aperture
* of the sense amplifier. This centres the decision within a few ps of equal edges.
NP_sign_up1 sign_up1 up vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_sign_up1 sign_up1 up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_sign_up2 sign_up sign_up1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_sign_up2 sign_up sign_up1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_sign_up3 sign_upb sign_up vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_sign_up3 sign_upb sign_up vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
X_sign dn sign_up sign_upb raw40 vdd vss saff

* Load local wires
C_ref_mid ref_mid vss {0.15f*wire}
C_nref nref vss {0.15f*wire}
C_psrc psrc vss {0.15f*wire}
C_base_src base_src vss {0.15f*wire}
C_trim_src0 trim_src0 vss {0.15f*wire}
C_trim_src1 trim_src1 vss {0.15f*wire}
C_trim_src2 trim_src2 vss {0.15f*wire}
C_trim_src3 trim_src3 vss {0.15f*wire}
C_trim_src4 trim_src4 vss {0.15f*wire}
C_start_nor_s0 start_nor_s0 vss {0.15f*wire}
C_calb calb vss {0.15f*wire}
C_upor_b upor_b vss {0.15f*wire}
C_upor upor vss {0.15f*wire}
C_start_sel_s0 start_sel_s0 vss {0.15f*wire}
C_start_sel_n0 start_sel_n0 vss {0.15f*wire}
C_start_sel_n1 start_sel_n1 vss {0.15f*wire}
C_refb refb vss {0.15f*wire}
C_seen_set_s0 seen_set_s0 vss {0.15f*wire}
C_seen_set_s1 seen_set_s1 vss {0.15f*wire}
C_seen_s seen_s vss {0.15f*wire}
C_seen_q_s0 seen_q_s0 vss {0.15f*wire}
C_seen seen vss {0.15f*wire}
C_seen_qb_s0 seen_qb_s0 vss {0.15f*wire}
C_seenb seenb vss {0.15f*wire}
C_stop_sel_s0 stop_sel_s0 vss {0.15f*wire}
C_stop_sel_n0 stop_sel_n0 vss {0.15f*wire}
C_stop_sel_n1 stop_sel_n1 vss {0.15f*wire}
C_range0b range0b vss {0.15f*wire}
C_range1b range1b vss {0.15f*wire}
C_range0_top range0_top vss {0.15f*wire}
C_range0_mid range0_mid vss {0.15f*wire}
C_range1_top range1_top vss {0.15f*wire}
C_range1_mid range1_mid vss {0.15f*wire}
C_arm_set_s0 arm_set_s0 vss {0.15f*wire}
C_arm_set_s1 arm_set_s1 vss {0.15f*wire}
C_arm_q_s0 arm_q_s0 vss {0.15f*wire}
C_arm_qb_s0 arm_qb_s0 vss {0.15f*wire}
C_start_set_s0 start_set_s0 vss {0.15f*wire}
C_started_q_s0 started_q_s0 vss {0.15f*wire}
C_started_qb_s0 started_qb_s0 vss {0.15f*wire}
C_startb startb vss {0.15f*wire}
C_start start vss {0.15f*wire}
C_arm_s arm_s vss {0.15f*wire}
C_armed armed vss {0.15f*wire}
C_armedb armedb vss {0.15f*wire}
C_started_s started_s vss {0.15f*wire}
C_started started vss {0.15f*wire}
C_startedb startedb vss {0.15f*wire}
C_stop_gate_s0 stop_gate_s0 vss {0.15f*wire}
C_stop_set_s0 stop_set_s0 vss {0.15f*wire}
C_stopped_q_s0 stopped_q_s0 vss {0.15f*wire}
C_stopped_qb_s0 stopped_qb_s0 vss {0.15f*wire}
C_stop_blocked stop_blocked vss {0.15f*wire}
C_bothb bothb vss {0.15f*wire}
C_stopped_s stopped_s vss {0.15f*wire}
C_stopped stopped vss {0.15f*wire}
C_stoppedb stoppedb vss {0.15f*wire}
C_dly_stop_x dly_stop_x vss {0.15f*wire}
C_dly_start_b_x dly_start_b_x vss {0.15f*wire}
C_dly_start_c_x dly_start_c_x vss {0.15f*wire}
C_dly_stop_b_x dly_stop_b_x vss {0.15f*wire}
C_dly_stop_c_x dly_stop_c_x vss {0.15f*wire}
C_dly_done_x dly_done_x vss {0.15f*wire}
C_dly_clear_x dly_clear_x vss {0.15f*wire}
C_stop_late stop_late vss {0.15f*wire}
C_start_b start_b vss {0.15f*wire}
C_start_c start_c vss {0.15f*wire}
C_stop_b stop_b vss {0.15f*wire}
C_stop_c stop_c vss {0.15f*wire}
C_done_on done_on vss {0.15f*wire}
C_done_off done_off vss {0.15f*wire}
C_done_nor_s0 done_nor_s0 vss {0.15f*wire}
C_done_onb done_onb vss {0.15f*wire}
C_clearb clearb vss {0.15f*wire}
C_clear clear vss {0.15f*wire}
C_clk_start_a_n clk_start_a_n vss {0.15f*wire}
C_clk_start_a clk_start_a vss {0.15f*wire}
C_clk_start_b_n clk_start_b_n vss {0.15f*wire}
C_clk_start_b clk_start_b vss {0.15f*wire}
C_clk_start_c_n clk_start_c_n vss {0.15f*wire}
C_clk_start_c clk_start_c vss {0.15f*wire}
C_clk_stop_a_n clk_stop_a_n vss {0.15f*wire}
C_clk_stop_a clk_stop_a vss {0.15f*wire}
C_clk_stop_b_n clk_stop_b_n vss {0.15f*wire}
C_clk_stop_b clk_stop_b vss {0.15f*wire}
C_clk_stop_c_n clk_stop_c_n vss {0.15f*wire}
C_clk_stop_c clk_stop_c vss {0.15f*wire}
C_cnt_clk cnt_clk vss {0.15f*wire}
C_cnt_o0 cnt_o0 vss {0.15f*wire}
C_cnt_o1 cnt_o1 vss {0.15f*wire}
C_cnt_o2 cnt_o2 vss {0.15f*wire}
C_cnt_o3 cnt_o3 vss {0.15f*wire}
C_cnt_n0 cnt_n0 vss {0.15f*wire}
C_cnt_n1 cnt_n1 vss {0.15f*wire}
C_cnt_n2 cnt_n2 vss {0.15f*wire}
C_cnt_n3 cnt_n3 vss {0.15f*wire}
C_cnt_k2_s0 cnt_k2_s0 vss {0.15f*wire}
C_cnt_k3_s0 cnt_k3_s0 vss {0.15f*wire}
C_cnt_k2 cnt_k2 vss {0.15f*wire}
C_cnt_k2n cnt_k2n vss {0.15f*wire}
C_cnt_k3 cnt_k3 vss {0.15f*wire}
C_cnt_k3n cnt_k3n vss {0.15f*wire}
C_cnt_d1 cnt_d1 vss {0.15f*wire}
C_cnt_d2 cnt_d2 vss {0.15f*wire}
C_cnt_d3 cnt_d3 vss {0.15f*wire}
C_sign_up1 sign_up1 vss {0.15f*wire}
C_sign_up sign_up vss {0.15f*wire}
C_sign_upb sign_upb vss {0.15f*wire}

.ends tdcsample
