* Proportional path stand-in
.subckt prop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl vdd vss
.param iunit=3.8u
bprop vss vctl i = {iunit}*(v(kp0) + 2*v(kp1) + 4*v(kp2) + 8*v(kp3) + 16*v(kp4))/{vdd}*(v(up) - v(dn))/{vdd}
.ends prop
