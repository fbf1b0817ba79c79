* DAC stand-in
.subckt dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl vdd vss
.param ilsb={400u/3072}
bdac vss vctl i = {ilsb}*(32*(v(therm0)+v(therm1)+v(therm2)+v(therm3)+v(therm4)+v(therm5)+v(therm6)+v(therm7)+v(therm8)+v(therm9)+v(therm10)+v(therm11)+v(therm12)+v(therm13)+v(therm14)+v(therm15)+v(therm16)+v(therm17)+v(therm18)+v(therm19)+v(therm20)+v(therm21)+v(therm22)+v(therm23)+v(therm24)+v(therm25)+v(therm26)+v(therm27)+v(therm28)+v(therm29)+v(therm30)) + v(bin0) + 2*v(bin1) + 4*v(bin2) + 8*v(bin3) + 16*v(bin4))/{vdd}
.ends dac
