* Output buffer stand-in
.subckt outbuf clk clk_out vdd vss
bout clk_out vss v = v(clk)
.ends outbuf
