* TDC ring oscillator

.subckt tdcring ptdc range0 range1 trim0 trim1 trim2 trim3 trim4 en p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* Invert enable and range bits
NP_en_inv enb en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_en_inv enb en vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_range0_inv range0b range0 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_range0_inv range0b range0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NP_range1_inv range1b range1 vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum
NN_range1_inv range1b range1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ logic, minimum

* Take the reference from ptdc
* range0 adds one unit stack and range1 three, so the codes give 1, 2, 4 and 5 units.
NP_ref_top ref_mid ptdc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ unit stack of the ptdc line
NP_ref_bot nref ptdc ref_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ unit stack of the ptdc line
NP_range0_sw range0_top range0b vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
NP_range0_a range0_mid ptdc range0_top vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ one unit stack
NP_range0_b nref ptdc range0_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ one unit stack
NP_range1_sw range1_top range1b vdd vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)}
NP_range1_a range1_mid ptdc range1_top vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ three unit stacks
NP_range1_b nref ptdc range1_mid vdd pmos_rvt nfin=6 delvtrand={mismatch*agauss(0,0.01/sqrt(6),1)} $ three unit stacks
NN_ref_diode nref nref vss vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ one trim fin carries 1/16 of the reference
NN_ref_off nref enb vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ grounds the DAC gates while en is low, with no switch in the reference path

* Trim the source current
NN_base pstarve nref base_src vss nmos_rvt nfin=23 delvtrand={mismatch*agauss(0,0.01/sqrt(23),1)} $ fixed 23 fins, mid code adds 16 more
NN_base_sw base_src vdd vss vss nmos_rvt nfin=23 delvtrand={mismatch*agauss(0,0.01/sqrt(23),1)} $ always on, matches the switched branches
NN_trim0 pstarve nref trim_src0 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ binary weight 1
NN_trim0_sw trim_src0 trim0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ switch scaled with its branch
NN_trim1 pstarve nref trim_src1 vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ binary weight 2
NN_trim1_sw trim_src1 trim1 vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)} $ switch scaled with its branch
NN_trim2 pstarve nref trim_src2 vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ binary weight 4
NN_trim2_sw trim_src2 trim2 vss vss nmos_rvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)} $ switch scaled with its branch
NN_trim3 pstarve nref trim_src3 vss nmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ binary weight 8
NN_trim3_sw trim_src3 trim3 vss vss nmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ switch scaled with its branch
NN_trim4 pstarve nref trim_src4 vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ binary weight 16
NN_trim4_sw trim_src4 trim4 vss vss nmos_rvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)} $ switch scaled with its branch

* Bias the sources
NP_diode pstarve pstarve vdd vdd pmos_rvt nfin=10 delvtrand={mismatch*agauss(0,0.01/sqrt(10),1)} $ stage sources run at 4/5 of the DAC current
NP_start p0 en vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ holds p0 high while en is low, so the ring starts from an unequal state

* stage 0
NP_n0 n0 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n0 n0 n7 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p0 p0 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p0 p0 p7 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x0n n0 p0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x0p p0 n0 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 1
NP_n1 n1 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n1 n1 p0 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p1 p1 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p1 p1 n0 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x1n n1 p1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x1p p1 n1 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 2
NP_n2 n2 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n2 n2 p1 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p2 p2 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p2 p2 n1 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x2n n2 p2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x2p p2 n2 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 3
NP_n3 n3 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n3 n3 p2 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p3 p3 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p3 p3 n2 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x3n n3 p3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x3p p3 n3 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 4
NP_n4 n4 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n4 n4 p3 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p4 p4 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p4 p4 n3 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x4n n4 p4 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x4p p4 n4 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 5
NP_n5 n5 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n5 n5 p4 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p5 p5 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p5 p5 n4 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x5n n5 p5 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x5p p5 n5 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 6
NP_n6 n6 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n6 n6 p5 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p6 p6 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p6 p6 n5 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x6n n6 p6 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x6p p6 n6 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* stage 7
NP_n7 n7 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_n7 n7 p6 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NP_p7 p7 pstarve vdd vdd pmos_rvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)} $ source current sets the step
NN_p7 p7 n6 vss vss nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)} $ wins over the source at the top code when cold
NN_x7n n7 p7 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart
NN_x7p p7 n7 vss vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)} $ weak, keeps p and n apart

* Load every other node like p7
* p7 drives the counter clock inverter in tdcsample. A capacitor stands in for its gate on the
* other nodes, because a MOS gate load with drain, source and body on vss left a singular node.
C_clk_p0 p0 vss {0.11f*cscale}
C_clk_n0 n0 vss {0.11f*cscale}
C_clk_p1 p1 vss {0.11f*cscale}
C_clk_n1 n1 vss {0.11f*cscale}
C_clk_p2 p2 vss {0.11f*cscale}
C_clk_n2 n2 vss {0.11f*cscale}
C_clk_p3 p3 vss {0.11f*cscale}
C_clk_n3 n3 vss {0.11f*cscale}
C_clk_p4 p4 vss {0.11f*cscale}
C_clk_n4 n4 vss {0.11f*cscale}
C_clk_p5 p5 vss {0.11f*cscale}
C_clk_n5 n5 vss {0.11f*cscale}
C_clk_p6 p6 vss {0.11f*cscale}
C_clk_n6 n6 vss {0.11f*cscale}
C_clk_n7 n7 vss {0.11f*cscale}

* Load local wires
C_ref_mid ref_mid vss {0.15f*wire}
C_enb enb vss {0.15f*wire}
C_range0b range0b vss {0.15f*wire}
C_range1b range1b vss {0.15f*wire}
C_range0_top range0_top vss {0.15f*wire}
C_range0_mid range0_mid vss {0.15f*wire}
C_range1_top range1_top vss {0.15f*wire}
C_range1_mid range1_mid vss {0.15f*wire}
C_nref nref vss {0.15f*wire}
C_base_src base_src vss {0.15f*wire}
C_trim_src0 trim_src0 vss {0.15f*wire}
C_trim_src1 trim_src1 vss {0.15f*wire}
C_trim_src2 trim_src2 vss {0.15f*wire}
C_trim_src3 trim_src3 vss {0.15f*wire}
C_trim_src4 trim_src4 vss {0.15f*wire}
C_pstarve pstarve vss {0.15f*wire}

.ends tdcring
