* PFD stand-in
.subckt pfd ref fb en up upb dn dnb both vdd vss
aadc [ref fb en] [dref dfb den] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
ahigh dhigh high
.model high d_pullup(load=1f)
aup dhigh dref null dreset dup null ff
adn dhigh dfb null dreset ddn null ff
.model ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
aboth [dup ddn] dboth and
.model and d_and(rise_delay=5p fall_delay=5p)
anoten den dnoten inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
areset [dboth dnoten] dreset_pre or
.model or d_or(rise_delay=20p fall_delay=20p)
abuf dreset_pre dreset buf
.model buf d_buffer(rise_delay=20p fall_delay=1p)
aout [dup ddn dboth] [up dn both] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
bupb upb vss v = {vdd} - v(up)
bdnb dnb vss v = {vdd} - v(dn)
.ends pfd
