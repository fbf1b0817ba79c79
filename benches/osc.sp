Oscillator tuning range over irange, band and DAC code

.param mismatch=0
.options method=trap

* supply the blocks, ICO on its own source
vsup vdd 0 {vdd}
vsupico vdd_ico 0 {vdd}
ven en_s 0 {vdd}
ren en_s en {1k*rscale}

* place the blocks
xbias en pbias nbias pico ptdc vdd 0 bias
xico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en
+ op0 op1 op2 op3 on0 on1 on2 on3 vdd_ico 0 ico
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl_dac vdd 0 dac
vdacmeter vctl_dac vctl 0
xprop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl vdd 0 prop
xrestore op0 on0 clk vdd 0 restore

* idle the proportional path at kp 16
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vkp0 kp0 0 0
vkp1 kp1 0 0
vkp2 kp2 0 0
vkp3 kp3 0 0
vkp4 kp4 0 {vdd}

* load clk with a divider input replica and the buffer
* The replica nodes carry the gate load of the next stage, because a fF node with a strong driver stops ngspice at a 5 ps step.
Nload_p1 div1 clk vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nload_n1 div1 clk 0 0 nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nload_p2 div2 div1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Nload_n2 div2 div1 0 0 nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Cbuf clk 0 2f
Cw_div1 div1 0 {0.5f*wire}
Cw_div2 div2 0 {0.5f*wire}

* load ptdc with a TDC unit stack
Ntdc_a tdc_mid ptdc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Ntdc_b tdc_out ptdc tdc_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}
Cw_tdc_mid tdc_mid 0 {0.15f*wire}
vtdc tdc_out 0 {vdd/2}

* hold pico at a fixed gate-to-supply voltage
* rhold is open except in the held runs, where 1 ohm against the bias's filter overrides pico.
vhold pico_hold 0 {vdd/2}
rhold pico_hold pico 1e12

* add wire between blocks
Cw_pico pico 0 {1f*wire}
Cw_pbias pbias 0 {1f*wire}
Cw_nbias nbias 0 {1f*wire}
Cw_ptdc ptdc 0 {1f*wire}
Cw_vctl vctl 0 {1f*wire}
Cw_op0 op0 0 {1f*wire}
Cw_op1 op1 0 {1f*wire}
Cw_op2 op2 0 {1f*wire}
Cw_op3 op3 0 {1f*wire}
Cw_on0 on0 0 {1f*wire}
Cw_on1 on1 0 {1f*wire}
Cw_on2 on2 0 {1f*wire}
Cw_on3 on3 0 {1f*wire}
Cw_clk clk 0 {1f*wire}
Cw_en en 0 {1f*wire}

* drive code bits through 1 kohm
* The sweep rewrites every source as a piecewise-linear schedule.
vband0 band0_s 0 pwl(0 0)
rband0 band0_s band0 {1k*rscale}
vband1 band1_s 0 pwl(0 0)
rband1 band1_s band1 {1k*rscale}
vband2 band2_s 0 pwl(0 0)
rband2 band2_s band2 {1k*rscale}
vband3 band3_s 0 pwl(0 0)
rband3 band3_s band3 {1k*rscale}
virange0 irange0_s 0 pwl(0 0)
rirange0 irange0_s irange0 {1k*rscale}
virange1 irange1_s 0 pwl(0 0)
rirange1 irange1_s irange1 {1k*rscale}
virange2 irange2_s 0 pwl(0 0)
rirange2 irange2_s irange2 {1k*rscale}
vtherm0 therm0_s 0 pwl(0 0)
rtherm0 therm0_s therm0 {1k*rscale}
vtherm1 therm1_s 0 pwl(0 0)
rtherm1 therm1_s therm1 {1k*rscale}
vtherm2 therm2_s 0 pwl(0 0)
rtherm2 therm2_s therm2 {1k*rscale}
vtherm3 therm3_s 0 pwl(0 0)
rtherm3 therm3_s therm3 {1k*rscale}
vtherm4 therm4_s 0 pwl(0 0)
rtherm4 therm4_s therm4 {1k*rscale}
vtherm5 therm5_s 0 pwl(0 0)
rtherm5 therm5_s therm5 {1k*rscale}
vtherm6 therm6_s 0 pwl(0 0)
rtherm6 therm6_s therm6 {1k*rscale}
vtherm7 therm7_s 0 pwl(0 0)
rtherm7 therm7_s therm7 {1k*rscale}
vtherm8 therm8_s 0 pwl(0 0)
rtherm8 therm8_s therm8 {1k*rscale}
vtherm9 therm9_s 0 pwl(0 0)
rtherm9 therm9_s therm9 {1k*rscale}
vtherm10 therm10_s 0 pwl(0 0)
rtherm10 therm10_s therm10 {1k*rscale}
vtherm11 therm11_s 0 pwl(0 0)
rtherm11 therm11_s therm11 {1k*rscale}
vtherm12 therm12_s 0 pwl(0 0)
rtherm12 therm12_s therm12 {1k*rscale}
vtherm13 therm13_s 0 pwl(0 0)
rtherm13 therm13_s therm13 {1k*rscale}
vtherm14 therm14_s 0 pwl(0 0)
rtherm14 therm14_s therm14 {1k*rscale}
vtherm15 therm15_s 0 pwl(0 0)
rtherm15 therm15_s therm15 {1k*rscale}
vtherm16 therm16_s 0 pwl(0 0)
rtherm16 therm16_s therm16 {1k*rscale}
vtherm17 therm17_s 0 pwl(0 0)
rtherm17 therm17_s therm17 {1k*rscale}
vtherm18 therm18_s 0 pwl(0 0)
rtherm18 therm18_s therm18 {1k*rscale}
vtherm19 therm19_s 0 pwl(0 0)
rtherm19 therm19_s therm19 {1k*rscale}
vtherm20 therm20_s 0 pwl(0 0)
rtherm20 therm20_s therm20 {1k*rscale}
vtherm21 therm21_s 0 pwl(0 0)
rtherm21 therm21_s therm21 {1k*rscale}
vtherm22 therm22_s 0 pwl(0 0)
rtherm22 therm22_s therm22 {1k*rscale}
vtherm23 therm23_s 0 pwl(0 0)
rtherm23 therm23_s therm23 {1k*rscale}
vtherm24 therm24_s 0 pwl(0 0)
rtherm24 therm24_s therm24 {1k*rscale}
vtherm25 therm25_s 0 pwl(0 0)
rtherm25 therm25_s therm25 {1k*rscale}
vtherm26 therm26_s 0 pwl(0 0)
rtherm26 therm26_s therm26 {1k*rscale}
vtherm27 therm27_s 0 pwl(0 0)
rtherm27 therm27_s therm27 {1k*rscale}
vtherm28 therm28_s 0 pwl(0 0)
rtherm28 therm28_s therm28 {1k*rscale}
vtherm29 therm29_s 0 pwl(0 0)
rtherm29 therm29_s therm29 {1k*rscale}
vtherm30 therm30_s 0 pwl(0 0)
rtherm30 therm30_s therm30 {1k*rscale}
vbin0 bin0_s 0 pwl(0 0)
rbin0 bin0_s bin0 {1k*rscale}
vbin1 bin1_s 0 pwl(0 0)
rbin1 bin1_s bin1 {1k*rscale}
vbin2 bin2_s 0 pwl(0 0)
rbin2 bin2_s bin2 {1k*rscale}
vbin3 bin3_s 0 pwl(0 0)
rbin3 bin3_s bin3 {1k*rscale}
vbin4 bin4_s 0 pwl(0 0)
rbin4 bin4_s bin4 {1k*rscale}

* kick the ring differentially
* The operating point is the balanced state of the ring, which needs a push to start.
ikickp 0 op0 pwl(0 0 10p 50u 30p 50u 40p 0)
ikickn on0 0 pwl(0 0 10p 50u 30p 50u 40p 0)

* give the DC solver the bias core's tt operating point at 25 C as its first guess
* Without it the cold run's operating point at tt failed (every node NaN after gmin and source
* stepping), although the bias alone converges; no run here starts under uic, where ngspice
* would take these values as the start.
.nodeset v(xbias.ngate)=0.325 v(xbias.sense)=0.325 v(xbias.pgate)=0.498 v(xbias.amp_tail)=0.173
.nodeset v(xbias.amp_mirror)=0.570 v(nbias)=0.417 v(pbias)=0.228

.control
set num_threads=1
save v(clk) v(vctl) v(pico) vdacmeter#branch vsupico#branch
let vv = @vsup[dc]
let vh = vv/2
let edge = 20e-12
let settle = 350e-12
let fail = 0
set names = ( vband0 vband1 vband2 vband3 virange0 virange1 virange2 )
set names = ( $names vtherm0 vtherm1 vtherm2 vtherm3 vtherm4 vtherm5 vtherm6 vtherm7 )
set names = ( $names vtherm8 vtherm9 vtherm10 vtherm11 vtherm12 vtherm13 vtherm14 vtherm15 )
set names = ( $names vtherm16 vtherm17 vtherm18 vtherm19 vtherm20 vtherm21 vtherm22 vtherm23 )
set names = ( $names vtherm24 vtherm25 vtherm26 vtherm27 vtherm28 vtherm29 vtherm30 )
set names = ( $names vbin0 vbin1 vbin2 vbin3 vbin4 )

* keep results across the runs
* Vectors made after the first transient belong to its plot, so every shared one is made here.
let frange = vector(8)*0
let fband = vector(32)*0
let fcode = vector(8)*0
let idac = vector(8)*0
let iico = vector(8)*0
let vcode = vector(8)*0
let fpush = vector(4)*0
let fheld = vector(4)*0
let iload = vector(8)*0
let fcold = vector(5)*0
let fhot = vector(5)*0
let sweep = vector(5)*256
let sweep[4] = 1023
let supply = vv
let vsg = 0
let held = 0
let probe = 0
let neighbour = 0
let guess = 0
let ta = 0
let tb = 0
let krange = 0
let kband = 0
let fmin = 0
let fmax = 0
let phase = 0
let nwin = 0
let wband = 0
let wrange = 0
let wcode = 0
let wlen = 0
let wper = 0
let bit = 0
let level = 0
let index = 0
let w = 0
let t = 0
let tstop = 0
let best = 0
let middle = 0
let k = 0
let b = 0

let phase = 1
while phase le 9

* set band, irange, code and length of each window
  if phase eq 1
    let nwin = 10
    let wband = vector(nwin)*0 + 8
    let wrange = vector(nwin)
    let wcode = vector(nwin)*0 + 512
    let wlen = vector(nwin)*0 + 1.2e-9
    let wlen[0] = 2e-9
    let wlen[1] = 2e-9
    let wlen[2] = 1.6e-9
    let wlen[3] = 1.6e-9
    let wper = vector(nwin)*0 + 1
    let wrange = vector(nwin)
    let wrange[8] = 0
    let wband[8] = 0
    let wcode[8] = 0
    let wlen[8] = 3e-9
    let wband[9] = 15
    let wrange[9] = 7
    let wcode[9] = 1023
    let wlen[9] = 1e-9
    let wper[9] = 2
  end
  if phase eq 2
    let nwin = 32
    let wband = floor(vector(nwin)/2)
    let wrange = vector(nwin)*0 + krange
    let wcode = 1023*(vector(nwin) - 2*floor(vector(nwin)/2))
    let guess = 0.8e9*frange[krange]*(0.4 + 0.6*(wband le 8)*wband/8 + 0.6*(wband gt 8))
    let wlen = settle + 2.2/guess + 2*edge
    let wper = vector(nwin)*0 + 1
  end
* hold 511 and 512 for two windows each and read the second, then read the neighbouring bands
  if phase eq 3
    let nwin = 8
    let wband = vector(nwin)*0 + kband
    let wband[6] = kband + (kband lt 15)
    let wband[7] = kband - (kband gt 0)
    let wrange = vector(nwin)*0 + krange
    let wcode = vector(nwin)*0 + 512
    let wcode[0] = 448
    let wcode[1] = 576
    let wcode[2] = 511
    let wcode[3] = 511
    let wlen = vector(nwin)*0 + 1.7e-9
    let wper = vector(nwin)*0 + 4
    let wlen[6] = 1.2e-9
    let wlen[7] = 1.2e-9
    let wper[6] = 2
    let wper[7] = 2
  end

* step the supply by 10 mV both ways with codes held
* The first window only settles vctl from the operating point, which can start 50 mV off.
  if (phase eq 4) or (phase eq 5)
    let supply = vv + 0.01*(9 - 2*phase)
    alter vsup dc = $&supply
    alter vsupico dc = $&supply
    alter ven dc = $&supply
    let nwin = 3
    let wband = vector(nwin)*0 + kband
    let wrange = vector(nwin)*0 + krange
    let wcode = vector(nwin)*0 + 448
    let wcode[2] = 576
    let wlen = vector(nwin)*0 + 1.7e-9
    let wper = vector(nwin)*0 + 4
  end

* step the supply again with pico's gate-to-supply voltage held
  if (phase eq 6) or (phase eq 7)
    let supply = vv + 0.01*(13 - 2*phase)
    alter vsup dc = $&supply
    alter vsupico dc = $&supply
    alter ven dc = $&supply
    let held = supply - vsg
    alter vhold dc = $&held
    alter rhold = 1
    let nwin = 3
    let wband = vector(nwin)*0 + kband
    let wrange = vector(nwin)*0 + krange
    let wcode = vector(nwin)*0 + 448
    let wcode[2] = 576
    let wlen = vector(nwin)*0 + 1.7e-9
    let wper = vector(nwin)*0 + 4
  end

* cool and heat at the corner's supply with irange and band held
  if (phase eq 8) or (phase eq 9)
    let supply = vv
    alter vsup dc = $&supply
    alter vsupico dc = $&supply
    alter ven dc = $&supply
    alter rhold = 1e12
    if phase eq 8
      option temp=-40
    else
      option temp=125
    end
    let nwin = 5
    let wband = vector(nwin)*0 + kband
    let wrange = vector(nwin)*0 + krange
    let wcode = sweep
    let wlen = vector(nwin)*0 + 1.3e-9
    let wper = vector(nwin)*0 + 2
  end
  let vh = supply/2

* rewrite every code bit
  let bit = 0
  while bit lt 43
    set pw = ( )
    let w = 0
    let t = 0
    while w lt nwin
      if bit lt 4
        let level = floor(wband[w]/2^bit) - 2*floor(wband[w]/2^(bit+1))
      else
        if bit lt 7
          let level = floor(wrange[w]/2^(bit-4)) - 2*floor(wrange[w]/2^(bit-3))
        else
          if bit lt 38
            let level = floor(wcode[w]/32) gt (bit-7)
          else
            let level = floor(wcode[w]/2^(bit-38)) - 2*floor(wcode[w]/2^(bit-37))
          end
        end
      end
      let level = level*supply
      set pw = ( $pw $&t $&level )
      let t = t + wlen[w] - edge
      set pw = ( $pw $&t $&level )
      let t = t + edge
      let w = w + 1
    end
    let index = bit + 1
    set source = $names[$&index]
    alter $source pwl = [ $pw ]
    let bit = bit + 1
  end

  let tstop = t
  tran 5p $&tstop 0 5p

* read pico at the operating point, the first time point
  if phase eq 3
    let probe = v(pico)
    let vsg = vv - probe[0]
  end

* measure each window after settling
* A measure that fails keeps its old value, so both are reset and checked against the window.
  let w = 0
  let t = 0
  while w lt nwin
    let tstart = t + settle
    let tend = t + wlen[w] - edge
    let count = wper[w] + 1
    let ta = -1
    let tb = -1
    meas tran ta when v(clk)=$&vh rise=1 td=$&tstart
    meas tran tb when v(clk)=$&vh rise=$&count td=$&tstart
    if (ta lt tstart) or (tb le ta) or (tb gt tend)
      echo "window $&w of run $&phase is too short"
      let fail = 1
    end
    let freq = wper[w]/(tb - ta)/1e9
    if phase eq 1
      if w lt 8
        let frange[w] = freq
      end
      if w eq 8
        let fmin = freq
      end
      if w eq 9
        let fmax = freq
      end
    end
    if phase eq 2
      let fband[w] = freq
    end
    if ((phase eq 4) or (phase eq 5)) and (w gt 0)
      let fpush[2*(phase - 4) + w - 1] = freq
    end
    if ((phase eq 6) or (phase eq 7)) and (w gt 0)
      let fheld[2*(phase - 6) + w - 1] = freq
    end
    if (phase ge 4) and (phase le 7) and (w gt 0)
      meas tran ida avg i(vdacmeter) from=$&ta to=$&tb
      meas tran iba avg i(vsupico) from=$&ta to=$&tb
      let iload[2*(phase - 4) + w - 1] = ida - iba
    end
    if phase eq 8
      let fcold[w] = freq
    end
    if phase eq 9
      let fhot[w] = freq
    end
    if phase eq 3
      let fcode[w] = freq
      meas tran ida avg i(vdacmeter) from=$&ta to=$&tb
      meas tran iba avg i(vsupico) from=$&ta to=$&tb
      meas tran vca avg v(vctl) from=$&ta to=$&tb
      let idac[w] = ida
      let iico[w] = ida - iba
      let vcode[w] = vca
    end
    let t = t + wlen[w]
    let w = w + 1
  end

* pick irange with band 8 nearest 5 GHz, then the band centred best on 5 GHz
  if phase eq 1
    let best = 1e9
    let k = 0
    while k lt 8
      if abs(frange[k] - 5) lt best
        let best = abs(frange[k] - 5)
        let krange = k
      end
      let k = k + 1
    end
  end
  if phase eq 2
    let best = 1e9
    let b = 0
    while b lt 16
      let middle = (fband[2*b] + fband[2*b+1])/2
      if abs(middle - 5) lt best
        let best = abs(middle - 5)
        let kband = b
      end
      let b = b + 1
    end
  end

  let phase = phase + 1
end

if fail eq 1
  print frange fband fcode fpush fheld iload fcold fhot
  echo "osc: sweep incomplete, no figures"
  quit 1
end

* find least overlap, as a share of the lower band's span
let overlap = 1e9
let stepmax = 0
let spanmin = 1e9
let b = 0
while b lt 15
  let span = fband[2*b+1] - fband[2*b]
  let share = 100*(fband[2*b+1] - fband[2*b+2])/span
  if share lt overlap
    let overlap = share
  end
  let step = 100*(fband[2*b+2]/fband[2*b] - 1)
  if step gt stepmax
    let stepmax = step
  end
  let b = b + 1
end
let b = 0
while b lt 16
  let span = 100*(fband[2*b+1]/fband[2*b] - 1)
  if span lt spanmin
    let spanmin = span
  end
  let b = b + 1
end

* derive gain at 5 GHz from codes 448 and 576
let dacstep = 1000*(fcode[1] - fcode[0])/128
let kico = 1000*(fcode[1] - fcode[0])/((idac[1] - idac[0])*1e6)
let code5 = 448 + 128*(5 - fcode[0])/(fcode[1] - fcode[0])
let share5 = (code5 - 448)/128
let ico5 = 1e6*(iico[0] + share5*(iico[1] - iico[0]))
let vctl5 = vcode[0] + share5*(vcode[1] - vcode[0])
let lsb = 1e6*(idac[1] - idac[0])/128

* step of the DAC current from code 511 to 512, where all five binary cells hand over to
* one thermometer cell, in LSB of the 448 to 576 slope; 1 is ideal, below 0 is not monotonic
* Each code is held for two windows and read in the second, a window after its switching.
let carry = 1e6*(idac[5] - idac[3])/lsb

* derive supply pushing at the 5 GHz code
let fplus = fpush[0] + share5*(fpush[1] - fpush[0])
let fminus = fpush[2] + share5*(fpush[3] - fpush[2])
let pushing = 1000*(fplus - fminus)/20

* split the pushing into the bias's current and the sources' own term
* With pico held only the sources' drain voltage moves their current, so the rest of the step is the bias's.
let iplus = iload[0] + share5*(iload[1] - iload[0])
let iminus = iload[2] + share5*(iload[3] - iload[2])
let iheldplus = iload[4] + share5*(iload[5] - iload[4])
let iheldminus = iload[6] + share5*(iload[7] - iload[6])
let pushcore = 100*((iplus - iminus) - (iheldplus - iheldminus))/(iplus + iminus)
let pushdrain = 100*(iheldplus - iheldminus)/(iheldplus + iheldminus)
let fplus = fheld[0] + share5*(fheld[1] - fheld[0])
let fminus = fheld[2] + share5*(fheld[3] - fheld[2])
let pushsources = 1000*(fplus - fminus)/20

* convert the band step at code 512 into DAC codes, larger of the two neighbours
let slope = (fcode[1] - fcode[0])/128
let stepcodes = 0
if kband lt 15
  let stepcodes = (fcode[6] - fcode[5])/slope
end
if kband gt 0
  let neighbour = (fcode[5] - fcode[7])/slope
  if neighbour gt stepcodes
    let stepcodes = neighbour
  end
end

* find the 5 GHz code cold and hot, extrapolating past the DAC ends
* A code outside 0 to 1023 means the DAC alone cannot hold 5 GHz there.
let heat = 0
while heat lt 2
  if heat eq 0
    let fcurve = fcold
  else
    let fcurve = fhot
  end
  let segment = 0
  if fcurve[0] lt 5
    let segment = 3
    let k = 0
    while k lt 4
      if (fcurve[k] le 5) and (fcurve[k+1] ge 5)
        let segment = k
        let k = 4
      end
      let k = k + 1
    end
  end
  let code = sweep[segment] + (5 - fcurve[segment])*(sweep[segment+1] - sweep[segment])/(fcurve[segment+1] - fcurve[segment])
  let segment = floor(code5/256)
  if segment gt 3
    let segment = 3
  end
  if segment lt 0
    let segment = 0
  end
  let fheld = fcurve[segment] + (code5 - sweep[segment])*(fcurve[segment+1] - fcurve[segment])/(sweep[segment+1] - sweep[segment])
  let drift = 100*(fheld/5 - 1)
  if heat eq 0
    let codecold = code
    let driftcold = drift
  else
    let codehot = code
    let drifthot = drift
  end
  let heat = heat + 1
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "band_step_max_pct = $&stepmax"
echo "dac_span_min_pct = $&spanmin"
echo "kico_mhz_per_ua = $&kico"
echo "dac_step_mhz = $&dacstep"
echo "dac_lsb_ua = $&lsb"
echo "dac_carry_step_lsb = $&carry"
echo "ico_current_ua = $&ico5"
echo "vctl_v = $&vctl5"
echo "irange_5g = $&krange"
echo "band_5g = $&kband"
echo "dac_code_5g = $&code5"
echo "dac_5g_cold_code = $&codecold"
echo "dac_5g_hot_code = $&codehot"
echo "drift_cold_pct = $&driftcold"
echo "drift_hot_pct = $&drifthot"
echo "band_step_codes = $&stepcodes"
echo "pushing_mhz_per_mv = $&pushing"
echo "pushing_core_pct_per_10mv = $&pushcore"
echo "pushing_sources_mhz_per_mv = $&pushsources"
echo "pushing_sources_pct_per_10mv = $&pushdrain"

* print the CPU time of this run
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
