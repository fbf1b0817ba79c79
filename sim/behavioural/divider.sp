* Divider stand-in, fixed at N = 16
.subckt divider clk sel0 sel1 fb vdd vss
aadc [clk] [dclk] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
adiv dclk dfb div
.model div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=5p fall_delay=5p)
adac [dfb] [fb] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends divider
