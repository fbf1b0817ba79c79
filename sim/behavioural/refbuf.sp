* Reference buffer stand-in
.subckt refbuf ref_in ref vdd vss
bref ref vss v = v(ref_in)
.ends refbuf
