ic_bias bench: output currents, power, start-up through the tail filter, and disable
* =============================================================================
* ic_bias.sp               Bias outputs, tail filter start, enable
* =============================================================================

* supply ramps up, en rises once the supply is up as the logic raises it, drops at 5 us and returns at 7 us
Vdd     vdd       0         dc {vdd} pwl(0 0 1u {vdd})
Ven     endrive   0         dc 0 pwl(0 0 1.2u 0 1.201u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd})
Ren     endrive   en        1k
Cen     en        0         5f

Xbias vdd 0 en ib_tail ib_cp ib_cml ib_cmp ic_bias

* ib_tail into the tail DAC at code 15, its tail held near the core's common source
Vmtail  ib_tail   dtail     0
Va4     code4     0         0
Va3     code3     0         {vdd}
Va2     code2     0         {vdd}
Va1     code1     0         {vdd}
Va0     code0     0         {vdd}
Ra4     code4     a4        1k
Ra3     code3     a3        1k
Ra2     code2     a2        1k
Ra1     code1     a1        1k
Ra0     code0     a0        1k
Vtail   hold      0         0.65
Rtail   hold      tail      1
Xdac vdd 0 dtail a4 a3 a2 a1 a0 tail tail_dac

* the other outputs into diodes, each behind a 0 V meter
Vmcp    ib_cp     dcp       0
Vmcml   ib_cml    dcml      0
Vmcmp   ib_cmp    dcmp      0
XLcp    dcp   dcp   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLcml   dcml  dcml  0 0 sg13_lv_nmos w=8u l=0.5u ng=4
XLcmp   dcmp  dcmp  0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* core-length test device, swept apart from the bias for the specific current
Vsd     sdrain    0         {vdd}
Vsg     sgate     0         0
XLspec  sdrain sgate 0 0 sg13_lv_nmos w=10u l=0.13u ng=10

.options method=trap
.tran 2n 10u
.csparam supply = {vdd}

.control
* held in the constants plot, so they outlive each new analysis
let tail_settled_ma = 0
let ib_tail_held_ua = 0

* ------------------------------------------------------------------------------
* settled operating point, enabled
* ------------------------------------------------------------------------------
alter ven dc = supply
op
let tail_settled_ma = -i(vtail)*1e3
echo "tail_settled_ma = $&tail_settled_ma"
alter ven dc = 0

run

* ------------------------------------------------------------------------------
* enabled, after start-up
* ------------------------------------------------------------------------------
let tail_ua = i(vmtail)*1e6
let dac_ma = -i(vtail)*1e3
let cp_ua = i(vmcp)*1e6
let cml_ua = i(vmcml)*1e6
let cmp_ua = i(vmcmp)*1e6
let power_uw = -i(vdd)*v(vdd)*1e6
let res_mv = v(xbias.vres)*1e3
meas tran ib_tail_ua find tail_ua at=4.5u
let ib_tail_held_ua = ib_tail_ua
meas tran tail_ma find dac_ma at=4.5u
meas tran ib_cp_ua find cp_ua at=4.5u
meas tran ib_cml_ua find cml_ua at=4.5u
meas tran ib_cmp_ua find cmp_ua at=4.5u
meas tran supply_uw avg power_uw from=4u to=4.9u
meas tran vres_mv find res_mv at=4.5u

* en to 90 % of the settled ib_tail, at power-up and after the disable
let settled = 0.9*ib_tail_ua
meas tran start_s trig v(en) val=0.5 rise=1 targ tail_ua val=settled rise=1
meas tran restart_s trig v(en) val=0.5 rise=2 targ tail_ua val=settled rise=2

* ------------------------------------------------------------------------------
* tail filter: bypass opening, then the DAC current against the operating point
* ------------------------------------------------------------------------------
* The filter's time constant is 40 us, so the level at 4.5 us is not yet the settled one.
meas tran bypass_open_s trig v(en) val=0.5 rise=1 targ v(xbias.bypass) val=0.5 fall=1
let tail_error_pct = 100*abs(dac_ma - tail_settled_ma)/tail_settled_ma
meas tran tail_error_1us_pct find tail_error_pct at=2.2u
meas tran tail_error_open_pct max tail_error_pct from=2.2u to=4.5u
meas tran restart_error_1us_pct find tail_error_pct at=8u

* ------------------------------------------------------------------------------
* disabled, operating point with en at 0
* ------------------------------------------------------------------------------
op
let off_tail_na = i(vmtail)*1e9
let off_cp_na = i(vmcp)*1e9
let off_cml_na = i(vmcml)*1e9
let off_cmp_na = i(vmcmp)*1e9
let off_supply_nw = -i(vdd)*v(vdd)*1e9
echo "off_tail_na = $&off_tail_na"
echo "off_cp_na = $&off_cp_na"
echo "off_cml_na = $&off_cml_na"
echo "off_cmp_na = $&off_cmp_na"
echo "off_supply_nw = $&off_supply_nw"

* ------------------------------------------------------------------------------
* tracking: ib_tail against the specific current at the core length
* ------------------------------------------------------------------------------
* As in the core transistor sizing table: n from the peak of gm/ID above 1 nA/um, and the specific current
* where gm/ID has fallen to 0.618 of that peak (IC = 1), divided by W/L.
dc vsg 0 $&supply 0.005
let id = -i(vsd)
let lnid = ln(abs(id) + 1e-18)
let slope = deriv(lnid)
let points = length(id)
let peak = 0
let top = 0
let k = 1
while k < points - 1
  if id[k] > 1e-8
    if slope[k] > peak
      let peak = slope[k]
      let top = k
    end
  end
  let k = k + 1
end
let target = 0.618034*peak
let k = top
while slope[k] > target
  let k = k + 1
end
let share = (slope[k-1] - target)/(slope[k-1] - slope[k])
let ispec_sq_ua = exp(lnid[k-1] + share*(lnid[k] - lnid[k-1]))/(10/0.13)*1e6
let tail_per_ispec = ib_tail_held_ua/ispec_sq_ua
echo "ispec_sq_ua = $&ispec_sq_ua"
echo "tail_per_ispec = $&tail_per_ispec"
.endc

.end
