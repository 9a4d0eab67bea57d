div2 bench, CML divide-by-2 driven from the tank
* =============================================================================
* div2.sp                  CML divide-by-2 bench
* =============================================================================

.param fin=3.2g amp=0.4 rsource=300

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vdd    vdd    0       {vdd}
Vbias  vbias  0       {vdd}
Ibias  vbias  ib_cml  50u

* -----------------------------------------------------------------------------
* Tank drive
* -----------------------------------------------------------------------------

* Both sides sit at vdd, as the tank does through its centre tap.
Vtank  tank   0       {vdd}
Vinp   srcp   tank    sin(0 {amp} {fin} 0 0 0)
Vinn   srcn   tank    sin(0 {amp} {fin} 0 0 180)
Rinp   srcp   inp     {rsource}
Rinn   srcn   inn     {rsource}

* -----------------------------------------------------------------------------
* Divider and c2c input load
* -----------------------------------------------------------------------------

Xdiv   vdd 0 inp inn outp outn ib_cml div2
Cloadp outp   0       15f
Cloadn outn   0       15f

* A noiseless start is balanced and can stay there, so the outputs start apart.
.ic v(outp)=1.1 v(outn)=0.9

.csparam fin={fin}
.csparam vsupply={vdd}
.options method=trap

.control

* nominal drive
* A failed meas keeps its old value, so every result is cleared first and a
* divider that stops toggling reads as zero.
let tstep = 1/(50*fin)
tran $&tstep 14n 0 $&tstep
let vd = v(outp) - v(outn)
let rise1 = 0
let rise9 = 0
let fall1 = 0
let fall9 = 0
let vdmax = 0
let vdmin = 0
let iavg = 0
meas tran rise1 when vd=0 rise=1 td=6n > /dev/null
meas tran fall1 when vd=0 fall=1 td=$&rise1 > /dev/null
meas tran rise9 when vd=0 rise=9 td=6n > /dev/null
meas tran fall9 when vd=0 fall=1 td=$&rise9 > /dev/null
meas tran vdmax max vd from=$&rise1 to=$&rise9 > /dev/null
meas tran vdmin min vd from=$&rise1 to=$&rise9 > /dev/null
meas tran iavg avg i(vdd) from=$&rise1 to=$&rise9 > /dev/null

* input capacitance from the fundamental of the inp current
let omega = 2*pi*fin
let iin = -i(vinp)
let vcos = v(inp)*cos(omega*time)
let vsin = v(inp)*sin(omega*time)
let icos = iin*cos(omega*time)
let isin = iin*sin(omega*time)
meas tran vc integ vcos from=$&rise1 to=$&rise9 > /dev/null
meas tran vs integ vsin from=$&rise1 to=$&rise9 > /dev/null
meas tran ic integ icos from=$&rise1 to=$&rise9 > /dev/null
meas tran is integ isin from=$&rise1 to=$&rise9 > /dev/null

* figures, swing as the differential peak
let period = (rise9 - rise1)/8
let fout_ghz = 1/period/1e9
let swing_mv = (vdmax - vdmin)/2*1000
let duty_pct = ((fall1 - rise1) + (fall9 - rise9))/2/period*100
let power_mw = -iavg*vsupply*1000
let cin_ff = (ic*vs - is*vc)/(vc*vc + vs*vs)/omega*1e15
print fout_ghz swing_mv duty_pct power_mw cin_ff

* division over the tank range and at the low drive
* 3.72 GHz is the top of the coverage at ss with bcs capacitors, 125 C.
setplot new
set results = $curplot
let ratio_min = 10
let ratio_max = 0
let swing_min_mv = 1000
foreach freq 2.86e9 3.2e9 3.59e9 3.72e9
  foreach peak 0.4 0.25
    alter @vinp[sin] = [ 0 $peak $freq 0 0 0 ]
    alter @vinn[sin] = [ 0 $peak $freq 0 0 180 ]
    let tstep = 1/(50*$freq)
    tran $&tstep 14n 0 $&tstep
    let vd = v(outp) - v(outn)
    let rise1 = 0
    let rise9 = 0
    let vdmax = 0
    let vdmin = 0
    meas tran rise1 when vd=0 rise=1 td=6n > /dev/null
    meas tran rise9 when vd=0 rise=9 td=6n > /dev/null
    meas tran vdmax max vd from=$&rise1 to=$&rise9 > /dev/null
    meas tran vdmin min vd from=$&rise1 to=$&rise9 > /dev/null
    let ratio = $freq*(rise9 - rise1)/8
    let swing = (vdmax - vdmin)/2*1000
    echo "case $freq Hz $peak V peak: ratio $&ratio swing $&swing mV"
    let low = {$results}.ratio_min
    let high = {$results}.ratio_max
    let least = {$results}.swing_min_mv
    let {$results}.ratio_min = (low + ratio - abs(low - ratio))/2
    let {$results}.ratio_max = (high + ratio + abs(high - ratio))/2
    let {$results}.swing_min_mv = (least + swing - abs(least - swing))/2
  end
end
setplot $results
print ratio_min ratio_max swing_min_mv

.endc
.end
