* Restorer stand-in
.subckt restore op0 on0 clk vdd vss
bclk clk vss v = {vdd}*0.5*(1 + tanh(40*(v(op0) - v(on0))/{vdd}))
.ends restore
