* ICO stand-in
* Current into vctl sets the frequency through a resistive ring load. The phase
* deviation from 5 GHz is integrated on its own node, because a phase of hundreds
* of cycles would lose the sub-ps accuracy to the simulator's relative tolerance.
.subckt ico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en op0 op1 op2 op3 on0 on1 on2 on3 vdd vss
.param iring0=400u rring=1125 kico=8.25e12 fcentre=5e9
rring vctl vss {rring}
cvctl vctl vss 20f
bbase vdd vctl i = {iring0 - 512*iring0/3072}*(0.25 + 0.25*v(irange0)/{vdd} + 0.5*v(irange1)/{vdd} + v(irange2)/{vdd})*(v(en)/{vdd})
bdev vss deviation i = (time > 0 ? 1e-12*{kico}*(v(vctl)/{rring} - {iring0}) : 0)
cdev deviation vss 1e-12
rdev deviation vss 1e15
bop op0 vss v = {vdd}*0.5*(1 + tanh(4*sin(6.283185307*({fcentre}*time + v(deviation)))))
bon on0 vss v = {vdd} - v(op0)
rop1 op1 vss 1meg
rop2 op2 vss 1meg
rop3 op3 vss 1meg
ron1 on1 vss 1meg
ron2 on2 vss 1meg
ron3 on3 vss 1meg
.ends ico
