* Bias stand-in
.subckt bias en pbias nbias pico ptdc vdd vss
rpb pbias vss 10k
rnb nbias vss 10k
rpi pico vss 10k
rpt ptdc vss 10k
.ends bias
