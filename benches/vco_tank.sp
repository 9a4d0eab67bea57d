* vco_tank: loaded LC tank, one band code and control voltage
* =============================================================================
* vco_tank.sp              Tank frequency, swing and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
.param code  = 14
.param vc    = 'vdd/2'
.param itail = 4.67m

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd    vdd     0    {vdd}
vvc    vcsrc   0    {vc}
rvc    vcsrc   vctrl 1k

vb4    b4src   0    {vdd*floor(code/16)}
vb3    b3src   0    {vdd*(floor(code/8)-2*floor(code/16))}
vb2    b2src   0    {vdd*(floor(code/4)-2*floor(code/8))}
vb1    b1src   0    {vdd*(floor(code/2)-2*floor(code/4))}
vb0    b0src   0    {vdd*(code-2*floor(code/2))}
rb4    b4src   b4   1k
rb3    b3src   b3   1k
rb2    b2src   b2   1k
rb1    b1src   b1   1k
rb0    b0src   b0   1k

* The tail current is ideal in this bench only.
itail  tail    0    {itail}

* -----------------------------------------------------------------------------
* Tank
* -----------------------------------------------------------------------------
xcoil  outp outn vdd 0                   coil
xcore  vdd 0 outp outn tail vctrl        vco_core
xbank  outp outn b4 b3 b2 b1 b0 0        band_bank

* buffer input estimates
cdivp  outp    0    20f
cdivn  outn    0    20f
cc2cp  outp    0    15f
cc2cn  outn    0    15f
camdp  outp    0    10f
camdn  outn    0    10f

bdiff  diff    0    v = v(outp) - v(outn)

* -----------------------------------------------------------------------------
* Transient
* -----------------------------------------------------------------------------
* A larger kick than 20 mV a side stops the rfmode=1 varactor model at the first time steps.
.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}
.options method=trap
.tran 6.25p 15n 0 6.25p

.meas tran t_start   when v(diff)=0 rise=20
.meas tran t_stop    when v(diff)=0 rise=40
.meas tran freq_ghz  param='20/(t_stop-t_start)/1e9'
.meas tran diff_max  max v(diff) from=11n to=15n
.meas tran diff_min  min v(diff) from=11n to=15n
.meas tran swing_mv  param='(diff_max-diff_min)/2*1000'
.meas tran idd       avg i(vdd) from=11n to=15n
.meas tran idd_ma    param='-idd*1000'
.meas tran tail_v    avg v(tail) from=11n to=15n
.meas tran vctrl_v   avg v(vctrl) from=11n to=15n

.end
