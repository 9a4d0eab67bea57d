div2 range bench, highest tank frequency halved exactly
* =============================================================================
* div2_range.sp            CML divide-by-2 frequency range
* =============================================================================

.param amp=0.3 rsource=300

* -----------------------------------------------------------------------------
* Neighbour cells
* -----------------------------------------------------------------------------

.include $ROOT/build/netlist/ic_bias.spice
.include $ROOT/build/netlist/c2c.spice
.include $ROOT/build/netlist/tspc_div16.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vdd    vdd    0       {vdd}
xbias  vdd 0 vdd ib_tail ib_cp ib_cml ib_cmp ic_bias
xtl    ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcl    ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u ng=1
xal    ib_cmp  ib_cmp  0 0 sg13_lv_nmos w=2u l=1u ng=1

* -----------------------------------------------------------------------------
* Tank drive
* -----------------------------------------------------------------------------

* Both sides sit at vdd, as the tank does through its centre tap.
Vtank  tank   0       {vdd}
Vinp   srcp   tank    sin(0 {amp} 3g 0 0 0)
Vinn   srcn   tank    sin(0 {amp} 3g 0 0 180)
Rinp   srcp   inp     {rsource}
Rinn   srcn   inn     {rsource}

* -----------------------------------------------------------------------------
* Divider, both buffers and the feedback divider
* -----------------------------------------------------------------------------

xdiv   vdd 0 inp inn d2p d2n ib_cml div2
xc2c1  vdd 0 d2p d2n out_1g6 c2c
xc2c3  vdd 0 inp inn out_3g2 c2c
xtspc  vdd 0 out_1g6 fb tap400 tap800 tspc_div16
Cl1    out_1g6 0      100f
Cl3    out_3g2 0      100f

* The latches start apart, and the TSPC dynamic nodes need a DC path.
.ic v(d2p)=1.1 v(d2n)=0.9
.options method=trap rshunt=1e9 noinit
.csparam amp={amp}

.control

* -----------------------------------------------------------------------------
* Search settings, frequencies in MHz
* -----------------------------------------------------------------------------

* The search stops at 8 GHz, so a figure of 8 reads as at least 8 GHz.
set settle = 3e-9
setplot new
set results = $curplot
let freq       = 3000
let step       = 200
let ceiling    = 8000
let resolution = 25
let tolerance  = 0.001
let swing_min  = 0.1
let low        = 0
let high       = 0
let ratio_at_fmax = 0

* -----------------------------------------------------------------------------
* Upward sweep, then bisection of the first failing step
* -----------------------------------------------------------------------------

while freq gt 0
  let hertz = freq*1e6
  set fin = "$&hertz"
  alter @vinp[sin] = [ 0 $&amp $fin 0 0 0 ]
  alter @vinn[sin] = [ 0 $&amp $fin 0 0 180 ]
  let tstep = 1/(50*hertz)
  let tstop = $settle + 22/hertz
  tran $&tstep $&tstop 0 $&tstep
  set run = $curplot

  * A failed meas keeps its old value and prints an error, so every result is
  * cleared first and the rises are counted before any is measured. A divider
  * that stalls reads as zero. One rise more than the nine measured is asked
  * for, because a crossing on the first point after the settling time is
  * counted here but not by meas.
  let vd = v(d2p) - v(d2n)
  let points = length(vd)
  let up = (vd[0,points-2] le 0) & (vd[1,points-1] gt 0) & (time[1,points-1] gt $settle)
  let rises = mean(up)*(points - 1)
  let rise1 = 0
  let rise5 = 0
  let rise9 = 0
  let vdmax = 0
  let vdmin = 0
  if rises gt 9.5
    meas tran rise1 when vd=0 rise=1 td=$settle > /dev/null
    meas tran rise5 when vd=0 rise=5 td=$settle > /dev/null
    meas tran rise9 when vd=0 rise=9 td=$settle > /dev/null
    meas tran vdmax max vd from=$&rise1 to=$&rise9 > /dev/null
    meas tran vdmin min vd from=$&rise1 to=$&rise9 > /dev/null
  end

  * Both halves of the window must hold the ratio, so a divider that slips
  * now and then cannot average out to two.
  let ratio = $fin*(rise9 - rise1)/8
  let early = $fin*(rise5 - rise1)/4
  let late  = $fin*(rise9 - rise5)/4
  let swing = (vdmax - vdmin)/2
  let limit = 2*{$results}.tolerance
  let passed = abs(ratio - 2) lt limit
  let passed = passed & abs(early - 2) lt limit
  let passed = passed & abs(late - 2) lt limit
  let passed = passed & swing gt {$results}.swing_min
  echo "case $fin Hz: ratio $&ratio swing $&swing V passed $&passed"

  setplot $results
  let ratio = {$run}.ratio
  let passed = {$run}.passed
  destroy $run

  if passed
    let low = freq
    let ratio_at_fmax = ratio
  else
    let high = freq
  end
  if high eq 0
    let freq = freq + step
    if freq gt ceiling
      let freq = 0
    end
  else
    if low gt 0 & high - low gt resolution
      let freq = (low + high)/2
    else
      let freq = 0
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let f_max_ghz = low/1000
print f_max_ghz ratio_at_fmax

.endc
.end
