* cp bench: pump currents, up/down matching, overlap charge, power
* =============================================================================
* cp.sp                    charge pump currents, matching and offset
* =============================================================================

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The bias and the drivers share the second supply, so power_mw holds the
* pump cell alone.
Vcell   vdd     0       {vdd}
Vdrive  vdrv    0       {vdd}

.param  hi={vdd}  e=50p
.csparam hi={vdd}

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* The bias is on from the operating point.
xbben   bias_en vdrv    vdrv 0  sg13g2_buf_1
xbias   vdrv 0 bias_en ib_tail ib_cp ib_cml ib_cmp  ic_bias
xtl     ib_tail ib_tail 0 0     sg13_lv_nmos w=2u l=1u ng=1
xml     ib_cml  ib_cml  0 0     sg13_lv_nmos w=2u l=1u ng=1
xal     ib_cmp  ib_cmp  0 0     sg13_lv_nmos w=2u l=1u ng=1

* -----------------------------------------------------------------------------
* Pulse drive (100 MHz frame, 50 ps edges, 200 ohm source)
* -----------------------------------------------------------------------------
* Frame (10 ns cycles): idle, three lock cycles with up and dn together for
* 0.5 ns, then both on for 3 ns, where the net current is the mismatch. The
* DC values hold the static levels of the current check, and op uses them
* in place of the frame.
Vupw    upw     0  dc {hi} pwl(0 {hi} 11n {hi} {11n+e} 0 11.5n 0 {11.5n+e} {hi}
+                       21n {hi} {21n+e} 0 21.5n 0 {21.5n+e} {hi} 31n {hi}
+                       {31n+e} 0 31.5n 0 {31.5n+e} {hi} 41n {hi} {41n+e} 0
+                       44n 0 {44n+e} {hi})
Vupbw   upbw    0  dc 0 pwl(0 0 11n 0 {11n+e} {hi} 11.5n {hi} {11.5n+e} 0
+                       21n 0 {21n+e} {hi} 21.5n {hi} {21.5n+e} 0 31n 0
+                       {31n+e} {hi} 31.5n {hi} {31.5n+e} 0 41n 0 {41n+e} {hi}
+                       44n {hi} {44n+e} 0)
Vdnw    dnw     0  dc {hi} pwl(0 {hi} 11n {hi} {11n+e} 0 11.5n 0 {11.5n+e} {hi}
+                       21n {hi} {21n+e} 0 21.5n 0 {21.5n+e} {hi} 31n {hi}
+                       {31n+e} 0 31.5n 0 {31.5n+e} {hi} 41n {hi} {41n+e} 0
+                       44n 0 {44n+e} {hi})
Vdnbw   dnbw    0  dc 0 pwl(0 0 11n 0 {11n+e} {hi} 11.5n {hi} {11.5n+e} 0
+                       21n 0 {21n+e} {hi} 21.5n {hi} {21.5n+e} 0 31n 0
+                       {31n+e} {hi} 31.5n {hi} {31.5n+e} 0 41n 0 {41n+e} {hi}
+                       44n {hi} {44n+e} 0)

Rupw    upw     upd     200
Rupbw   upbw    upbd    200
Rdnw    dnw     dnd     200
Rdnbw   dnbw    dnbd    200

xdu     up      upd     vdrv 0  sg13g2_inv_1
xdub    upb     upbd    vdrv 0  sg13g2_inv_1
xdd     dn      dnd     vdrv 0  sg13g2_inv_1
xddb    dnb     dnbd    vdrv 0  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Code (set from .control)
* -----------------------------------------------------------------------------
Vsel0   sel0    0       {hi}
Vsel1   sel1    0       {hi}
Vsel2   sel2    0       0
xbp0    pump0   sel0    vdrv 0  sg13g2_buf_1
xbp1    pump1   sel1    vdrv 0  sg13g2_buf_1
xbp2    pump2   sel2    vdrv 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Output held at the control voltage
* -----------------------------------------------------------------------------
* Vout is the ammeter (positive = current into out).
Vout    out     0       {hi/2}

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xcp     vdd 0 up upb dn dnb ib_cp pump2 pump1 pump0 0 out  cp

.control
set noaskquit

* code, out level and current sweep
foreach code 0 3 7
  let c = $code
  alter Vsel0 dc = hi * (c - 2 * floor(c / 2))
  alter Vsel1 dc = hi * (floor(c / 2) - 2 * floor(c / 4))
  alter Vsel2 dc = hi * floor(c / 4)
  foreach step 1 2 3
    if $step eq 1
      set level = low
      alter Vout dc = 0.3
    end
    if $step eq 2
      set level = mid
      alter Vout dc = hi / 2
    end
    if $step eq 3
      set level = high
      alter Vout dc = hi - 0.3
    end

    * static up and dn currents
    alter Vupw dc = 0
    alter Vupbw dc = hi
    op
    let iup = i(Vout)
    set iup_dc = "$&iup"
    alter Vupw dc = hi
    alter Vupbw dc = 0
    alter Vdnw dc = 0
    alter Vdnbw dc = hi
    op
    let idn = -i(Vout)
    set idn_dc = "$&idn"
    alter Vdnw dc = hi
    alter Vdnbw dc = 0

    * pulsed frame, sampled every 5 ps from 0
    tran 5p 50n
    linearize i(Vout) i(Vcell) v(vdd)
    let iout = i(Vout)
    * third lock cycle (30-40 ns), both-on window (42.5-44 ns), idle supply
    let qcyc = mean(iout[6000,7999]) * 10n
    let inet = mean(iout[8500,8800])
    let itot = -mean(i(Vcell)[400,2000])
    let vsup = mean(v(vdd))
    let iup = $iup_dc
    let idn = $idn_dc

    * figures
    let iup_ua = iup * 1e6
    let idn_ua = idn * 1e6
    let mismatch = 200 * inet / (iup + idn)
    let charge = qcyc * 1e15
    let offset = 2 * qcyc / (iup + idn) * 1e12
    echo "iup_c{$code}_{$level}_ua = $&iup_ua"
    echo "idn_c{$code}_{$level}_ua = $&idn_ua"
    echo "mismatch_c{$code}_{$level}_pct = $&mismatch"
    echo "charge_c{$code}_{$level}_fc = $&charge"
    echo "offset_c{$code}_{$level}_ps = $&offset"
    if $code eq 3
      echo "mismatch_{$level}_pct = $&mismatch"
      if $step eq 2
        * cell supply less the pump current, which flows in idle too
        let power = (itot - (iup + idn) / 2) * vsup * 1e3
        echo "charge_fc = $&charge"
        echo "offset_ps = $&offset"
        echo "power_mw = $&power"
      end
    end
  end
end

.endc

.end
