* TDC ring stand-in; the TDC sampler stand-in carries the whole conversion
.subckt tdcring ptdc trim0 trim1 trim2 trim3 trim4 en p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
rp0 p0 vss 1meg
rp1 p1 vss 1meg
rp2 p2 vss 1meg
rp3 p3 vss 1meg
rp4 p4 vss 1meg
rp5 p5 vss 1meg
rp6 p6 vss 1meg
rp7 p7 vss 1meg
rn0 n0 vss 1meg
rn1 n1 vss 1meg
rn2 n2 vss 1meg
rn3 n3 vss 1meg
rn4 n4 vss 1meg
rn5 n5 vss 1meg
rn6 n6 vss 1meg
rn7 n7 vss 1meg
.ends tdcring
