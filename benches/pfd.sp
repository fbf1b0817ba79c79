PFD functional testbench
.param mismatch=0
.param tref=3.2n

* set the supplies and the enable
* Raise en after the operating point, as the logic does. With en high the reset loop has no unique DC state.
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 50p 20p 20p 1 2)
vfu0 fu0 0 0

* force UP from 1.0 ns to 4.5 ns on a fourth detector, and hold en low on a fifth
vfu fu 0 pulse(0 {vdd} 1n 20p 20p 3.48n 20n)
ven0 en0 0 0

* drive the reference through 50 ohm
* Cpad on every 50 ohm input stands for the pad.
vref ref_src 0 pulse(0 {vdd} 200p 20p 20p {tref/2-20p} {tref})
rrefl ref_src refl_in {50*rscale}
rrefe ref_src refe_in {50*rscale}
rrefz ref_src refz_in {50*rscale}
rreff ref_src reff_in {50*rscale}
rrefh ref_src refh_in {50*rscale}
Cpadrl refl_in 0 {20f*cscale}
Cpadre refe_in 0 {20f*cscale}
Cpadrz refz_in 0 {20f*cscale}
Cpadrf reff_in 0 {20f*cscale}
Cpadrh refh_in 0 {20f*cscale}

* drive fb 100 ps late, 100 ps early and aligned
vfbl fbl_src 0 pulse(0 {vdd} 300p 20p 20p {tref/2-20p} {tref})
vfbe fbe_src 0 pulse(0 {vdd} 100p 20p 20p {tref/2-20p} {tref})
vfbz fbz_src 0 pulse(0 {vdd} 200p 20p 20p {tref/2-20p} {tref})
rfbl fbl_src fbl_in {50*rscale}
rfbe fbe_src fbe_in {50*rscale}
rfbz fbz_src fbz_in {50*rscale}
rfbf fbz_src fbf_in {50*rscale}
rfbh fbl_src fbh_in {50*rscale}
Cpadfl fbl_in 0 {20f*cscale}
Cpadfe fbe_in 0 {20f*cscale}
Cpadfz fbz_in 0 {20f*cscale}
Cpadff fbf_in 0 {20f*cscale}
Cpadfh fbh_in 0 {20f*cscale}

* buffer every input alike
xrbl refl_in refl vdd 0 refbuf
xrbe refe_in refe vdd 0 refbuf
xrbz refz_in refz vdd 0 refbuf
xfbl fbl_in fbl vdd 0 refbuf
xfbe fbe_in fbe vdd 0 refbuf
xfbz fbz_in fbz vdd 0 refbuf
xrbf reff_in reff vdd 0 refbuf
xfbf fbf_in fbf vdd 0 refbuf
xrbh refh_in refh vdd 0 refbuf
xfbh fbh_in fbh vdd 0 refbuf

* place the detectors
xpl refl fbl en fu0 upl upbl dnl dnbl bothl vdd 0 pfd
xpe refe fbe en fu0 upe upbe dne dnbe bothe vdd 0 pfd
xpz refz fbz en fu0 upz upbz dnz dnbz bothz vdd 0 pfd
xpf reff fbf en fu upf upbf dnf dnbf bothf vdd 0 pfd
xph refh fbh en0 fu0 uph upbh dnh dnbh bothh vdd 0 pfd

* load the outputs like prop and the TDC
.subckt gateload in vdd vss
Np out in vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nn out in vss vss nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
.ends gateload
.subckt pfdload ref fb up upb dn dnb both vdd vss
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
.ends pfdload
xll refl fbl upl upbl dnl dnbl bothl vdd 0 pfdload
xle refe fbe upe upbe dne dnbe bothe vdd 0 pfdload
xlz refz fbz upz upbz dnz dnbz bothz vdd 0 pfdload
xlf reff fbf upf upbf dnf dnbf bothf vdd 0 pfdload
xlh refh fbh uph upbh dnh dnbh bothh vdd 0 pfdload

* Tighten the charge tolerance and damp trap slightly (xmu), or trap stalls on a 1e-23 s step at the pulse corners.
.options method=trap chgtol=1e-18 xmu=0.45 rshunt=1e10

.tran 1p 9.8n 0 5p

.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2

* measure the pulses after the third reference edge at 6.6 ns
meas tran t_up_late trig v(upl) val=$&vhalf td=6.4n rise=1 targ v(upl) val=$&vhalf td=6.4n fall=1
meas tran t_dn_late trig v(dnl) val=$&vhalf td=6.4n rise=1 targ v(dnl) val=$&vhalf td=6.4n fall=1
meas tran t_up_early trig v(upe) val=$&vhalf td=6.4n rise=1 targ v(upe) val=$&vhalf td=6.4n fall=1
meas tran t_dn_early trig v(dne) val=$&vhalf td=6.4n rise=1 targ v(dne) val=$&vhalf td=6.4n fall=1
meas tran t_up_zero trig v(upz) val=$&vhalf td=6.4n rise=1 targ v(upz) val=$&vhalf td=6.4n fall=1
meas tran t_dn_zero trig v(dnz) val=$&vhalf td=6.4n rise=1 targ v(dnz) val=$&vhalf td=6.4n fall=1
meas tran t_both trig v(bothz) val=$&vhalf td=6.4n rise=1 targ v(bothz) val=$&vhalf td=6.4n fall=1
meas tran t_reset trig v(xpz.rst) val=$&vhalf td=6.4n rise=1 targ v(xpz.rst) val=$&vhalf td=6.4n fall=1

* measure the complement skew, aligned case
meas tran t_up_skew_rise trig v(upz) val=$&vhalf td=6.4n rise=1 targ v(upbz) val=$&vhalf td=6.4n fall=1
meas tran t_up_skew_fall trig v(upz) val=$&vhalf td=6.4n fall=1 targ v(upbz) val=$&vhalf td=6.4n rise=1
meas tran t_dn_skew_rise trig v(dnz) val=$&vhalf td=6.4n rise=1 targ v(dnbz) val=$&vhalf td=6.4n fall=1
meas tran t_dn_skew_fall trig v(dnz) val=$&vhalf td=6.4n fall=1 targ v(dnbz) val=$&vhalf td=6.4n rise=1

* measure the delay of each path, aligned case
meas tran t_ref_to_up trig v(refz_in) val=$&vhalf td=6.4n rise=1 targ v(upz) val=$&vhalf td=6.4n rise=1
meas tran t_fb_to_dn trig v(fbz_in) val=$&vhalf td=6.4n rise=1 targ v(dnz) val=$&vhalf td=6.4n rise=1

* check the forced detector over the reference edge at 3.4 ns, then its first pulse after release
meas tran up_forced min v(upf) from=2n to=4.4n
meas tran upb_forced max v(upbf) from=2n to=4.4n
meas tran dn_forced max v(dnf) from=2n to=4.4n
meas tran dnb_forced min v(dnbf) from=2n to=4.4n
meas tran both_forced max v(bothf) from=2n to=4.4n
meas tran t_up_released trig v(upf) val=$&vhalf td=6.4n rise=1 targ v(upf) val=$&vhalf td=6.4n fall=1

* check the detector held by en
meas tran up_held max v(uph) from=0.5n to=9.8n
meas tran dn_held max v(dnh) from=0.5n to=9.8n

let up_late = t_up_late*1e12
let dn_late = t_dn_late*1e12
let up_early = t_up_early*1e12
let dn_early = t_dn_early*1e12
let up_zero = t_up_zero*1e12
let dn_zero = t_dn_zero*1e12
let both_width = t_both*1e12
let reset_width = t_reset*1e12
let offset = (t_fb_to_dn - t_ref_to_up)*1e12

* check the sign: UP must win when ref leads and lose when fb leads
let up_leads = 0
if up_late - dn_late > 50
  if dn_early - up_early > 50
    let up_leads = 1
  end
end

* judge the forced levels against a tenth of the supply
let vsup = v(vdd)[0]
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

echo up_width_late_ps = $&up_late
echo dn_width_late_ps = $&dn_late
echo up_width_early_ps = $&up_early
echo dn_width_early_ps = $&dn_early
echo up_width_zero_ps = $&up_zero
echo dn_width_zero_ps = $&dn_zero
echo both_width_ps = $&both_width
echo reset_width_ps = $&reset_width
echo path_offset_ps = $&offset
echo complement_skew_ps = $&skew
echo up_leads = $&up_leads
echo force_up_level_pct = $&up_forced_pct
echo force_dn_level_pct = $&dn_forced_pct
echo force_ok = $&force_ok
echo released_up_width_ps = $&released_width
echo disabled_level_pct = $&held_pct
.endc

.end
