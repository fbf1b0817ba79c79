* TDC sampler stand-in
* It makes no conversion: done never rises, so the integral path holds the preset
* DAC code and the loop runs on the proportional path alone.
.subckt tdcsample up dn both ref cal ptdc trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29 raw30 raw31 raw32 raw33 raw34 raw35 raw36 raw37 raw38 raw39 raw40 raw41 vdd vss
atie0 draw0 low
atie1 draw1 low
atie2 draw2 low
atie3 draw3 low
atie4 draw4 low
atie5 draw5 low
atie6 draw6 low
atie7 draw7 low
atie8 draw8 low
atie9 draw9 low
atie10 draw10 low
atie11 draw11 low
atie12 draw12 low
atie13 draw13 low
atie14 draw14 low
atie15 draw15 low
atie16 draw16 low
atie17 draw17 low
atie18 draw18 low
atie19 draw19 low
atie20 draw20 low
atie21 draw21 low
atie22 draw22 low
atie23 draw23 low
atie24 draw24 low
atie25 draw25 low
atie26 draw26 low
atie27 draw27 low
atie28 draw28 low
atie29 draw29 low
atie30 draw30 low
atie31 draw31 low
atie32 draw32 low
atie33 draw33 low
atie34 draw34 low
atie35 draw35 low
atie36 draw36 low
atie37 draw37 low
atie38 draw38 low
atie39 draw39 low
atie40 draw40 low
atie41 draw41 low
.model low d_pulldown(load=1f)
aout [draw0 draw1 draw2 draw3 draw4 draw5 draw6 draw7 draw8 draw9 draw10 draw11 draw12 draw13 draw14 draw15 draw16 draw17 draw18 draw19 draw20 draw21 draw22 draw23 draw24 draw25 draw26 draw27 draw28 draw29 draw30 draw31 draw32 draw33 draw34 draw35 draw36 draw37 draw38 draw39 draw40 draw41] [raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17 raw18 raw19 raw20 raw21 raw22 raw23 raw24 raw25 raw26 raw27 raw28 raw29 raw30 raw31 raw32 raw33 raw34 raw35 raw36 raw37 raw38 raw39 raw40 raw41] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends tdcsample
