Divider speed testbench
.param mismatch=0

* set the supplies, the divider on its own
vdd vdd 0 {vdd}
vdddiv vdddiv 0 {vdd}

* shape the clock like the restorer output
* Start the sine at its peak so that the operating point sees a clean rail on clk.
vsrc src 0 sin({vdd/2} {vdd/2} 5e9 0 0 90)
Nsp shp src vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nsn shp src 0 0 nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Cw_shp shp 0 {0.15f*wire}
Nrp clk shp vdd vdd pmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)}
Nrn clk shp 0 0 nmos_rvt nfin=3 delvtrand={mismatch*agauss(0,0.01/sqrt(3),1)}
Cw_clk clk 0 {1f*wire}

* load clk with the divider and the output buffer
vsel0 sel0 0 0
vsel1 sel1 0 0
xdiv clk sel0 sel1 fb count vdddiv 0 divider
xout clk vdd clk_out vdd 0 outbuf
Cload clk_out 0 20f

* load fb with a PFD input replica
Cw_fb fb 0 {1f*wire}
Nlp fbl fb vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nln fbl fb 0 0 nmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}

* load count with wire and one minimum logic input
Cw_count count 0 {1f*wire}
Nkp countl count vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}
Nkn countl count 0 0 nmos_rvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}
Cw_countl countl 0 {0.15f*wire}

* Start every run from a state the divider never reaches by itself, (a, b) = (1, 0) in the 2/3 cell.
.ic v(xdiv.h1)=0 v(xdiv.a)={vdd} v(xdiv.b)=0 v(xdiv.c)={vdd} v(xdiv.d)=0

* The TSPC storage nodes float while their clock is low, so the operating point needs a shunt.
* Tighten the charge tolerance and damp trap slightly (xmu), or trap rings on the stiff clock nodes and stalls on a 1e-23 s step.
.options method=trap rshunt=1e10 chgtol=1e-18 xmu=0.45

.control
set num_threads=1
save v(fb) v(count) vdddiv#branch
let vtemp = @vdd[dc]
set vsupply = "$&vtemp"
let vtemp = @vdd[dc]/2
set vhalf = "$&vtemp"

* for each ratio, step down from the top until a frequency passes, then confirm 5 GHz
foreach nn 8 12 16
  if $nn = 8
    alter vsel0 dc = 0
    alter vsel1 dc = 0
  end
  if $nn = 12
    alter vsel0 dc = $vsupply
    alter vsel1 dc = 0
  end
  if $nn = 16
    alter vsel0 dc = 0
    alter vsel1 dc = $vsupply
  end
  set best = 0
  set searching = 1
  foreach perps 55 80 125 180 200
    if $searching > 0 or $perps = 200
      let per = $perps*1e-12
      let fhz = 1/per
      let tstop = 4.6*$nn*per + 100p
      let tmax = per/20
      alter @vsrc[sin] = [ $vhalf $vhalf $&fhz 0 0 90 ]
      tran $&tmax $&tstop 0 $&tmax

      * count rising fb crossings first, so that no measure can fail, then check the last two periods
      let per = $perps*1e-12
      let above = v(fb) gt $vhalf
      let np = length(above)
      let rises = floor(mean((above[1,np-1] - above[0,np-2]) gt 0.5)*(np-1) + 0.5)
      let pass = 0
      if rises >= 4
        let edge = rises - 2
        meas tran t2 when v(fb)=$vhalf rise=$&edge
        let edge = rises - 1
        meas tran t3 when v(fb)=$vhalf rise=$&edge
        meas tran t4 when v(fb)=$vhalf rise=$&rises
        let worst = abs(t3 - t2 - $nn*per)
        if abs(t4 - t3 - $nn*per) > worst
          let worst = abs(t4 - t3 - $nn*per)
        end
        if worst < 0.25*per
          let pass = 1
        end
      end

      * check the last two periods of the count tap against two input periods
      let above = v(count) gt $vhalf
      let crises = floor(mean((above[1,np-1] - above[0,np-2]) gt 0.5)*(np-1) + 0.5)
      let cpass = 0
      if crises >= 4
        let edge = crises - 2
        meas tran c2 when v(count)=$vhalf rise=$&edge
        let edge = crises - 1
        meas tran c3 when v(count)=$vhalf rise=$&edge
        meas tran c4 when v(count)=$vhalf rise=$&crises
        let worst = abs(c3 - c2 - 2*per)
        if abs(c4 - c3 - 2*per) > worst
          let worst = abs(c4 - c3 - 2*per)
        end
        if worst < 0.25*per
          let cpass = 1
        end
      end
      let pass = pass*cpass
      let fghz = 1000/$perps
      echo N $nn at $&fghz GHz: $&rises fb and $&crises count rising edges, pass $&pass

      * measure divider power at N = 16 and 5 GHz over one output period
      if $perps = 200
        if pass < 1
          set best = 0
        end
        if pass > 0 and $nn = 16
          meas tran idiv avg i(vdddiv) from=$&t3 to=$&t4
          let power = -idiv*$vsupply*1e6
          echo power_uw = $&power
        end
      else
        if pass > 0
          set best = "$&fghz"
          set searching = 0
        end
      end
      destroy all
    end
  end
  set fmax_$nn = $best
end

* report
let fmin = $fmax_8
if $fmax_12 < fmin
  let fmin = $fmax_12
end
if $fmax_16 < fmin
  let fmin = $fmax_16
end
echo fmax_n8_ghz = $fmax_8
echo fmax_n12_ghz = $fmax_12
echo fmax_n16_ghz = $fmax_16
echo fmax_ghz = $&fmin

* print the CPU time of this run
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
