* Proportional current steering

.subckt prop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl vdd vss

* derive unit line
Nunit_n unit_p nbias vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ one nbias fin
Nunit_d unit_p unit_p vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}        $ diode
Nunit_m nprop unit_p vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ 1:1 copy
Nunit_l nprop nprop vss vss nmos_lvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)}          $ three fins share the unit current

* weight sink bank by kp
Nsink0_s sink0 nprop vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ weight 1
Nsink0_w sink kp0 sink0 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ switch sized with its source
Nsink1_s sink1 nprop vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ weight 2
Nsink1_w sink kp1 sink1 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}          $ switch sized with its source
Nsink2_s sink2 nprop vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}         $ weight 4
Nsink2_w sink kp2 sink2 vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}          $ switch sized with its source
Nsink3_s sink3 nprop vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}         $ weight 8
Nsink3_w sink kp3 sink3 vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}          $ switch sized with its source
Nsink4_s sink4 nprop vss vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}       $ weight 16
Nsink4_w sink kp4 sink4 vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}        $ switch sized with its source

* copy sink bank for the source
Ncopy0_s copy0 nprop vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}         $ weight 1
Ncopy0_w psrc kp0 copy0 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}          $ switch sized with its source
Ncopy1_s copy1 nprop vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}         $ weight 2
Ncopy1_w psrc kp1 copy1 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}          $ switch sized with its source
Ncopy2_s copy2 nprop vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}         $ weight 4
Ncopy2_w psrc kp2 copy2 vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}          $ switch sized with its source
Ncopy3_s copy3 nprop vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}         $ weight 8
Ncopy3_w psrc kp3 copy3 vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}          $ switch sized with its source
Ncopy4_s copy4 nprop vss vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}       $ weight 16
Ncopy4_w psrc kp4 copy4 vss nmos_lvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}        $ switch sized with its source
Nsrc_d psrc psrc vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}          $ low density keeps the source out of triode
Nsrc source psrc vdd vdd pmos_slvt nfin=16 delvtrand={mismatch*agauss(0,0.01/sqrt(16),1)}          $ 1:1 with the diode

* steer source and sink
Nup_on vctl upb source vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}          $ sized for 110 uA at kp 31
Nup_off dump up source vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}          $ matched to the on switch
Ndn_on vctl dn sink vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}             $ sized for 110 uA at kp 31
Ndn_off dump dnb sink vss nmos_slvt nfin=8 delvtrand={mismatch*agauss(0,0.01/sqrt(8),1)}           $ matched to the on switch

* hold dump at vctl
Nbuf_t tail pbias vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}            $ twice the core branch, near 40 uA
Nbuf_a mirror vctl tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}         $ input, vctl sits near 0.35 V
Nbuf_b dump dump tail vdd pmos_slvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}           $ input, tied to the output
Nbuf_ma mirror mirror vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}        $ load mirror
Nbuf_mb dump mirror vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}          $ load mirror
Cdump dump vss {500f*cscale}

* add wire load
Cw_unit_p unit_p vss {0.15f*wire}
Cw_nprop nprop vss {0.15f*wire}
Cw_sink sink vss {0.15f*wire}
Cw_psrc psrc vss {0.15f*wire}
Cw_source source vss {0.15f*wire}
Cw_dump dump vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_sink0 sink0 vss {0.15f*wire}
Cw_sink1 sink1 vss {0.15f*wire}
Cw_sink2 sink2 vss {0.15f*wire}
Cw_sink3 sink3 vss {0.15f*wire}
Cw_sink4 sink4 vss {0.15f*wire}
Cw_copy0 copy0 vss {0.15f*wire}
Cw_copy1 copy1 vss {0.15f*wire}
Cw_copy2 copy2 vss {0.15f*wire}
Cw_copy3 copy3 vss {0.15f*wire}
Cw_copy4 copy4 vss {0.15f*wire}

.ends prop
