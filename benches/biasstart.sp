Bias start-up from a supply ramp

.param mismatch=0
.options method=trap

* ramp supply and enable together from zero
vsup vdd 0 pwl(0 0 20n {vdd})
ven en_s 0 pwl(0 0 20n {vdd})
ren en_s en 1k

xbias en pbias nbias pico ptdc vdd 0 bias

* load pico with the stacked ICO base sources and DAC reference
Npico1 pico_st pico vdd vdd pmos_slvt nfin=110 delvtrand={mismatch*agauss(0,0.01/sqrt(110),1)}
Npico2 vctl_load pico pico_st vdd pmos_slvt nfin=110 delvtrand={mismatch*agauss(0,0.01/sqrt(110),1)}
Cw_pico_st pico_st 0 {0.15f*wire}
vpico vctl_load 0 0.35

* load ptdc with sixteen TDC unit stacks
Ntdc_a tdc_mid ptdc vdd vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}
Ntdc_b tdc_out ptdc tdc_mid vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}
vptdc tdc_out 0 {vdd/2}

* load pbias and nbias like the proportional path
Nprop_t prop_tail pbias vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}
vpbias prop_tail 0 0.55
Nprop_u prop_unit nbias 0 0 nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}
vnbias prop_unit 0 0.35

* add wire between blocks
Cw_pico pico 0 {1f*wire}
Cw_ptdc ptdc 0 {1f*wire}
Cw_pbias pbias 0 {1f*wire}
Cw_nbias nbias 0 {1f*wire}
Cw_en en 0 {1f*wire}

.control
set num_threads=1

* start from the all-zero state
* Every source is zero at t = 0, so uic skips an operating point of all-off devices, which failed to converge at ss and -40 C.
tran 50p 1u 0 50p uic

* take end values and the enable crossing
let npts = length(time)
let ipico = i(vpico)
let itdc = i(vptdc)
let ipico_end = ipico[npts-1]
let itdc_end = itdc[npts-1]
let vfinal = v(vdd)[npts-1]
meas tran ten when v(en)=$&vfinal/2 rise=1

* check that both branches carry current
let ok = (ipico_end gt 20e-6)*(itdc_end gt 1e-6)
if ok eq 0
  echo "biasstart: no current at the end of the ramp"
else

* find the last instant outside 2 % of the end value
  let outside = (abs(ipico/ipico_end - 1) gt 0.02) + (abs(itdc/itdc_end - 1) gt 0.02)
  let tlast = vecmax((outside gt 0)*time)
  let settle = (tlast - ten)*1e9
  if tlast ge time[npts-1] - 100e-9
    echo "biasstart: still moving in the last 100 ns, no settling time"
  else
    echo "bias_settle_ns = $&settle"
  end
end
echo "bias_ok = $&ok"
let ipico_ua = ipico_end*1e6
let itdc_ua = itdc_end*1e6
echo "pico_current_ua = $&ipico_ua"
echo "ptdc_current_ua = $&itdc_ua"

* print the CPU time of this run
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
