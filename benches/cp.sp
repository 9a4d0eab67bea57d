* cp bench: pump currents, up/down matching, overlap charge, power
* =============================================================================
* cp.sp                    charge pump currents, matching and offset
* =============================================================================

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vcell   vdd     0       {vdd}
Vdrive  vdrv    0       {vdd}

* ib_cp as ic_bias delivers it (25 uA sourced into the diode)
Iref    vdrv    ib_cp   25u

* -----------------------------------------------------------------------------
* Pulse drive (100 MHz frame, 50 ps edges, 200 ohm source)
* -----------------------------------------------------------------------------
* Frame (10 ns cycles): idle, three lock cycles with up and dn together for
* 0.5 ns, then both on for 3 ns, where the net current is the mismatch.
.param hi={vdd} e=50p
Vupw    upw     0  pwl(0 {hi} 11n {hi} {11n+e} 0 11.5n 0 {11.5n+e} {hi}
+                       21n {hi} {21n+e} 0 21.5n 0 {21.5n+e} {hi} 31n {hi}
+                       {31n+e} 0 31.5n 0 {31.5n+e} {hi} 41n {hi} {41n+e} 0
+                       44n 0 {44n+e} {hi})
Vupbw   upbw    0  pwl(0 0 11n 0 {11n+e} {hi} 11.5n {hi} {11.5n+e} 0
+                       21n 0 {21n+e} {hi} 21.5n {hi} {21.5n+e} 0 31n 0
+                       {31n+e} {hi} 31.5n {hi} {31.5n+e} 0 41n 0 {41n+e} {hi}
+                       44n {hi} {44n+e} 0)
Vdnw    dnw     0  pwl(0 {hi} 11n {hi} {11n+e} 0 11.5n 0 {11.5n+e} {hi}
+                       21n {hi} {21n+e} 0 21.5n 0 {21.5n+e} {hi} 31n {hi}
+                       {31n+e} 0 31.5n 0 {31.5n+e} {hi} 41n {hi} {41n+e} 0
+                       44n 0 {44n+e} {hi})
Vdnbw   dnbw    0  pwl(0 0 11n 0 {11n+e} {hi} 11.5n {hi} {11.5n+e} 0
+                       21n 0 {21n+e} {hi} 21.5n {hi} {21.5n+e} 0 31n 0
+                       {31n+e} {hi} 31.5n {hi} {31.5n+e} 0 41n 0 {41n+e} {hi}
+                       44n {hi} {44n+e} 0)

* still = 1 replaces the frame by static levels (upon, dnon) for the DC
* current check, with the inverters still in the path.
Vstill  still   0       0
Vupon   upon    0       0
Vdnon   dnon    0       0
Bupin   upin    0       v = (1 - v(still)) * v(upw)  + v(still) * v(vdrv) * (1 - v(upon))
Bupbin  upbin   0       v = (1 - v(still)) * v(upbw) + v(still) * v(vdrv) * v(upon)
Bdnin   dnin    0       v = (1 - v(still)) * v(dnw)  + v(still) * v(vdrv) * (1 - v(dnon))
Bdnbin  dnbin   0       v = (1 - v(still)) * v(dnbw) + v(still) * v(vdrv) * v(dnon)

Rupin   upin    upd     200
Rupbin  upbin   upbd    200
Rdnin   dnin    dnd     200
Rdnbin  dnbin   dnbd    200

xdu     up      upd     vdrv 0  sg13g2_inv_1
xdub    upb     upbd    vdrv 0  sg13g2_inv_1
xdd     dn      dnd     vdrv 0  sg13g2_inv_1
xddb    dnb     dnbd    vdrv 0  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Static controls (set from .control)
* -----------------------------------------------------------------------------
Vsel0   sel0    0       1
Vsel1   sel1    0       1
Vsel2   sel2    0       0
Vselen  selen   0       1
Bp0     pump0   0       v = v(vdrv) * v(sel0)
Bp1     pump1   0       v = v(vdrv) * v(sel1)
Bp2     pump2   0       v = v(vdrv) * v(sel2)
Ben     cp_en   0       v = v(vdrv) * v(selen)

* -----------------------------------------------------------------------------
* Output held at the control voltage
* -----------------------------------------------------------------------------
* out = vdd*ka + kb, and Vout is the ammeter (positive = current into out).
Vka     ka      0       0.5
Vkb     kb      0       0
Bhold   hold    0       v = v(vdrv) * v(ka) + v(kb)
Vout    out     hold    0

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xcp     vdd 0 up upb dn dnb ib_cp pump2 pump1 pump0 cp_en out  cp

.control
set noaskquit

* code, out level and current sweep
foreach code 0 3 7
  let c = $code
  alter Vsel0 dc = c - 2 * floor(c / 2)
  alter Vsel1 dc = floor(c / 2) - 2 * floor(c / 4)
  alter Vsel2 dc = floor(c / 4)
  foreach step 1 2 3
    if $step eq 1
      set level = low
      alter Vka dc = 0
      alter Vkb dc = 0.3
    end
    if $step eq 2
      set level = mid
      alter Vka dc = 0.5
      alter Vkb dc = 0
    end
    if $step eq 3
      set level = high
      alter Vka dc = 1
      alter Vkb dc = -0.3
    end
    * static up and dn currents
    alter Vstill dc = 1
    alter Vupon dc = 1
    alter Vdnon dc = 0
    op
    let iup = i(Vout)
    set iup_dc = "$&iup"
    alter Vupon dc = 0
    alter Vdnon dc = 1
    op
    let idn = -i(Vout)
    set idn_dc = "$&idn"
    alter Vdnon dc = 0
    alter Vstill dc = 0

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

* pump disabled, code 3, out at vdd/2
alter Vsel0 dc = 1
alter Vsel1 dc = 1
alter Vsel2 dc = 0
alter Vka dc = 0.5
alter Vkb dc = 0
alter Vselen dc = 0
alter Vstill dc = 1
alter Vupon dc = 1
op
let off_up_na = i(Vout) * 1e9
echo "disabled_up_na = $&off_up_na"
alter Vupon dc = 0
alter Vdnon dc = 1
op
let off_dn_na = -i(Vout) * 1e9
echo "disabled_dn_na = $&off_dn_na"
.endc

.end
