PFD testbench
.param mismatch=0
.param tref=3.2n

* set the supplies and the enable
* Raise en after the operating point, as the logic does. With en high the reset loop has no unique DC state.
vdd avdd 0 {vdd}
ven en 0 pulse(0 {vdd} 50p 20p 20p 1 2)
vfu0 fu0 0 0

* force UP over the first reference edge on one detector, and hold en low on another
* The force rises just after en, so the operating point sees it low like every other input.
vfu fu 0 pulse(0 {vdd} 80p 20p 20p 1.4n 20n)
ven0 en0 0 0

* drive the reference
vref ref_src 0 pulse(0 {vdd} 200p 20p 20p {tref/2-20p} {tref})

* drive fb 100 ps late, 100 ps early, and at small skews around the zero
* A positive skew makes fb late, so UP is the longer pulse.
vfbl fbl_src 0 pulse(0 {vdd} 300p 20p 20p {tref/2-20p} {tref})
vfbe fbe_src 0 pulse(0 {vdd} 100p 20p 20p {tref/2-20p} {tref})
vfbm2 fbm2_src 0 pulse(0 {vdd} 198p 20p 20p {tref/2-20p} {tref})
vfbm1 fbm1_src 0 pulse(0 {vdd} 199p 20p 20p {tref/2-20p} {tref})
vfbz fbz_src 0 pulse(0 {vdd} 200p 20p 20p {tref/2-20p} {tref})
vfbp1 fbp1_src 0 pulse(0 {vdd} 201p 20p 20p {tref/2-20p} {tref})
vfbp2 fbp2_src 0 pulse(0 {vdd} 202p 20p 20p {tref/2-20p} {tref})
vfbp3 fbp3_src 0 pulse(0 {vdd} 203p 20p 20p {tref/2-20p} {tref})
vfbp4 fbp4_src 0 pulse(0 {vdd} 204p 20p 20p {tref/2-20p} {tref})
vfbp5 fbp5_src 0 pulse(0 {vdd} 205p 20p 20p {tref/2-20p} {tref})
vfbp6 fbp6_src 0 pulse(0 {vdd} 206p 20p 20p {tref/2-20p} {tref})
vfbp8 fbp8_src 0 pulse(0 {vdd} 208p 20p 20p {tref/2-20p} {tref})

* load the outputs like prop and the TDC
.subckt gateload in vdd vss
Np out in vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nn out in vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
.ends gateload

* Each detector has its own 50 ohm inputs, pads and buffers. Cpad stands for the pad.
.subckt pfdcase ref_src fb_src en force_up up upb dn dnb both vdd vss
rref ref_src ref_in {50*rscale}
rfb fb_src fb_in {50*rscale}
Cpadr ref_in vss {20f*cscale}
Cpadf fb_in vss {20f*cscale}
xrb ref_in ref vdd vss refbuf
xfb fb_in fb vdd vss refbuf
xpfd ref fb en force_up up upb dn dnb both vdd vss pfd
xref ref vdd vss gateload
xupprop up vdd vss gateload
xuptdc up vdd vss gateload
xupb upb vdd vss gateload
xdnprop dn vdd vss gateload
xdntdc dn vdd vss gateload
xdnb dnb vdd vss gateload
xboth both vdd vss gateload
Cw_ref ref vss {1f*wire}
Cw_fb fb vss {1f*wire}
Cw_up up vss {1f*wire}
Cw_upb upb vss {1f*wire}
Cw_dn dn vss {1f*wire}
Cw_dnb dnb vss {1f*wire}
Cw_both both vss {1f*wire}
.ends pfdcase

* place the detectors
xpl ref_src fbl_src en fu0 upl upbl dnl dnbl bothl avdd 0 pfdcase
xpe ref_src fbe_src en fu0 upe upbe dne dnbe bothe avdd 0 pfdcase
xpf ref_src fbz_src en fu upf upbf dnf dnbf bothf avdd 0 pfdcase
xph ref_src fbl_src en0 fu0 uph upbh dnh dnbh bothh avdd 0 pfdcase
xpm2 ref_src fbm2_src en fu0 upm2 upbm2 dnm2 dnbm2 bothm2 avdd 0 pfdcase
xpm1 ref_src fbm1_src en fu0 upm1 upbm1 dnm1 dnbm1 bothm1 avdd 0 pfdcase
xpz ref_src fbz_src en fu0 upz upbz dnz dnbz bothz avdd 0 pfdcase
xpp1 ref_src fbp1_src en fu0 upp1 upbp1 dnp1 dnbp1 bothp1 avdd 0 pfdcase
xpp2 ref_src fbp2_src en fu0 upp2 upbp2 dnp2 dnbp2 bothp2 avdd 0 pfdcase
xpp3 ref_src fbp3_src en fu0 upp3 upbp3 dnp3 dnbp3 bothp3 avdd 0 pfdcase
xpp4 ref_src fbp4_src en fu0 upp4 upbp4 dnp4 dnbp4 bothp4 avdd 0 pfdcase
xpp5 ref_src fbp5_src en fu0 upp5 upbp5 dnp5 dnbp5 bothp5 avdd 0 pfdcase
xpp6 ref_src fbp6_src en fu0 upp6 upbp6 dnp6 dnbp6 bothp6 avdd 0 pfdcase
xpp8 ref_src fbp8_src en fu0 upp8 upbp8 dnp8 dnbp8 bothp8 avdd 0 pfdcase

* Tighten the charge tolerance and damp trap slightly (xmu), or trap stalls on a 1e-23 s step at the pulse corners.
.options method=trap chgtol=1e-18 xmu=0.45 rshunt=1e10

* keep only the vectors that the measures read
.save v(avdd) v(xpz.ref_in) v(xpz.fb_in) v(xpz.xpfd.rst) v(bothz) v(bothf)
.save v(upl) v(dnl) v(upe) v(dne) v(upf) v(upbf) v(dnf) v(dnbf) v(uph) v(dnh)
.save v(upm2) v(dnm2) v(upbm2) v(dnbm2) v(upm1) v(dnm1) v(upbm1) v(dnbm1)
.save v(upz) v(dnz) v(upbz) v(dnbz) v(upp1) v(dnp1) v(upbp1) v(dnbp1)
.save v(upp2) v(dnp2) v(upbp2) v(dnbp2) v(upp3) v(dnp3) v(upbp3) v(dnbp3)
.save v(upp4) v(dnp4) v(upbp4) v(dnbp4) v(upp5) v(dnp5) v(upbp5) v(dnbp5)
.save v(upp6) v(dnp6) v(upbp6) v(dnbp6) v(upp8) v(dnp8) v(upbp8) v(dnbp8)

.tran 1p 4.2n 0 2p

.control
set num_threads=1
run
let vsup = v(avdd)[0]
let vhalf = vsup/2

* measure the pulses after the second reference edge at 3.4 ns
meas tran t_up_late trig v(upl) val=$&vhalf td=3.2n rise=1 targ v(upl) val=$&vhalf td=3.2n fall=1
meas tran t_dn_late trig v(dnl) val=$&vhalf td=3.2n rise=1 targ v(dnl) val=$&vhalf td=3.2n fall=1
meas tran t_up_early trig v(upe) val=$&vhalf td=3.2n rise=1 targ v(upe) val=$&vhalf td=3.2n fall=1
meas tran t_dn_early trig v(dne) val=$&vhalf td=3.2n rise=1 targ v(dne) val=$&vhalf td=3.2n fall=1
meas tran t_up_zero trig v(upz) val=$&vhalf td=3.2n rise=1 targ v(upz) val=$&vhalf td=3.2n fall=1
meas tran t_dn_zero trig v(dnz) val=$&vhalf td=3.2n rise=1 targ v(dnz) val=$&vhalf td=3.2n fall=1
meas tran t_both trig v(bothz) val=$&vhalf td=3.2n rise=1 targ v(bothz) val=$&vhalf td=3.2n fall=1
meas tran t_reset trig v(xpz.xpfd.rst) val=$&vhalf td=3.2n rise=1 targ v(xpz.xpfd.rst) val=$&vhalf td=3.2n fall=1

* measure the complement skew, aligned case
meas tran t_up_skew_rise trig v(upz) val=$&vhalf td=3.2n rise=1 targ v(upbz) val=$&vhalf td=3.2n fall=1
meas tran t_up_skew_fall trig v(upz) val=$&vhalf td=3.2n fall=1 targ v(upbz) val=$&vhalf td=3.2n rise=1
meas tran t_dn_skew_rise trig v(dnz) val=$&vhalf td=3.2n rise=1 targ v(dnbz) val=$&vhalf td=3.2n fall=1
meas tran t_dn_skew_fall trig v(dnz) val=$&vhalf td=3.2n fall=1 targ v(dnbz) val=$&vhalf td=3.2n rise=1

* measure the delay of each path, aligned case
meas tran t_ref_to_up trig v(xpz.ref_in) val=$&vhalf td=3.2n rise=1 targ v(upz) val=$&vhalf td=3.2n rise=1
meas tran t_fb_to_dn trig v(xpz.fb_in) val=$&vhalf td=3.2n rise=1 targ v(dnz) val=$&vhalf td=3.2n rise=1

* check the forced detector over the reference edge at 0.2 ns, then its first pulse after release
meas tran up_forced min v(upf) from=0.18n to=1.4n
meas tran upb_forced max v(upbf) from=0.18n to=1.4n
meas tran dn_forced max v(dnf) from=0.18n to=1.4n
meas tran dnb_forced min v(dnbf) from=0.18n to=1.4n
meas tran both_forced max v(bothf) from=0.18n to=1.4n
meas tran t_up_released trig v(upf) val=$&vhalf td=3.2n rise=1 targ v(upf) val=$&vhalf td=3.2n fall=1

* check the detector held by en
meas tran up_held max v(uph) from=0.5n to=4.2n
meas tran dn_held max v(dnh) from=0.5n to=4.2n

* Sweep the small skews
* Each detector gives its UP and DN widths and the levels that UP, DN and their complements reach.
let skews = vector(10)
let width_difference = vector(10)
let level_min = vector(10)
let index = 0
foreach case m2 m1 z p1 p2 p3 p4 p5 p6 p8
  meas tran w_up trig v(up$case) val=$&vhalf td=3.2n rise=1 targ v(up$case) val=$&vhalf td=3.2n fall=1
  meas tran w_dn trig v(dn$case) val=$&vhalf td=3.2n rise=1 targ v(dn$case) val=$&vhalf td=3.2n fall=1
  meas tran peak_up max v(up$case) from=3.3n to=4.0n
  meas tran peak_dn max v(dn$case) from=3.3n to=4.0n
  meas tran floor_upb min v(upb$case) from=3.3n to=4.0n
  meas tran floor_dnb min v(dnb$case) from=3.3n to=4.0n
  let width_difference[index] = (w_up - w_dn)*1e12
  let level = peak_up
  if peak_dn < level
    let level = peak_dn
  end
  if vsup - floor_upb < level
    let level = vsup - floor_upb
  end
  if vsup - floor_dnb < level
    let level = vsup - floor_dnb
  end
  let level_min[index] = level/vsup*100
  let index = index + 1
end
let skews[0] = -2
let skews[1] = -1
let skews[2] = 0
let skews[3] = 1
let skews[4] = 2
let skews[5] = 3
let skews[6] = 4
let skews[7] = 5
let skews[8] = 6
let skews[9] = 8
let count = index

* Add up the skew intervals where the detector answers at less than half gain or a pulse stays short of 90 %
let dead_zone = 0
let gain_min = 10
let pulse_level_min = level_min[0]
let index = 1
while index < count
  let before = index - 1
  let gain = (width_difference[index] - width_difference[before])/(skews[index] - skews[before])
  if gain < gain_min
    let gain_min = gain
  end
  if level_min[index] < pulse_level_min
    let pulse_level_min = level_min[index]
  end
  let weak = (gain lt 0.5) + (level_min[index] lt 90) + (level_min[before] lt 90)
  if weak > 0
    let dead_zone = dead_zone + skews[index] - skews[before]
  end
  let index = index + 1
end

let up_late = t_up_late*1e12
let dn_late = t_dn_late*1e12
let up_early = t_up_early*1e12
let dn_early = t_dn_early*1e12
let up_zero = t_up_zero*1e12
let dn_zero = t_dn_zero*1e12
let reset_width = t_both*1e12
let reset_node_width = t_reset*1e12
let offset = (t_fb_to_dn - t_ref_to_up)*1e12

* check the sign: UP must win when ref leads and lose when fb leads
let up_leads = 0
if up_late - dn_late > 50
  if dn_early - up_early > 50
    let up_leads = 1
  end
end

* judge the forced levels against a tenth of the supply
let force_ok = (up_forced gt 0.9*vsup)*(dnb_forced gt 0.9*vsup)*(upb_forced lt 0.1*vsup)*(dn_forced lt 0.1*vsup)*(both_forced lt 0.1*vsup)
let up_forced_pct = up_forced/vsup*100
let dn_forced_pct = dn_forced/vsup*100
let released_width = t_up_released*1e12

* take the larger output of the detector held by en
let held_pct = up_held/vsup*100
if dn_held > up_held
  let held_pct = dn_held/vsup*100
end

* pick the worst complement skew
let skew = abs(t_up_skew_rise)
if abs(t_up_skew_fall) > skew
  let skew = abs(t_up_skew_fall)
end
if abs(t_dn_skew_rise) > skew
  let skew = abs(t_dn_skew_rise)
end
if abs(t_dn_skew_fall) > skew
  let skew = abs(t_dn_skew_fall)
end
let skew = skew*1e12

let index = 0
while index < count
  let skew_ps = skews[index]
  let difference_ps = width_difference[index]
  let level_pct = level_min[index]
  echo skew $&skew_ps ps: UP minus DN $&difference_ps ps, least level $&level_pct %
  let index = index + 1
end
echo dead_zone_ps = $&dead_zone
echo small_skew_gain_min = $&gain_min
echo pulse_level_min_pct = $&pulse_level_min
echo up_width_late_ps = $&up_late
echo dn_width_late_ps = $&dn_late
echo up_width_early_ps = $&up_early
echo dn_width_early_ps = $&dn_early
echo up_width_zero_ps = $&up_zero
echo dn_width_zero_ps = $&dn_zero
echo reset_width_ps = $&reset_width
echo reset_node_width_ps = $&reset_node_width
echo path_offset_ps = $&offset
echo complement_skew_ps = $&skew
echo up_leads = $&up_leads
echo force_up_level_pct = $&up_forced_pct
echo force_dn_level_pct = $&dn_forced_pct
echo force_ok = $&force_ok
echo released_up_width_ps = $&released_width
echo disabled_level_pct = $&held_pct

* print the CPU time of this run
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
