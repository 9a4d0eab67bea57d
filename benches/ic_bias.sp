ic_bias bench: output currents, power, start-up and disable
* =============================================================================
* ic_bias.sp               Bias outputs into diode loads, enable
* =============================================================================

* supply ramps up, en follows, drops at 5 us and returns at 7 us
Vdd     vdd       0         dc {vdd} pwl(0 0 1u {vdd})
Ven     endrive   0         dc 0 pwl(0 0 0.2u 0 0.201u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd})
Ren     endrive   en        1k
Cen     en        0         5f

Xbias vdd 0 en ib_tail ib_cp ib_cml ib_cmp ic_bias

* receiving diodes, each behind a 0 V meter
Vmtail  ib_tail   dtail     0
Vmcp    ib_cp     dcp       0
Vmcml   ib_cml    dcml      0
Vmcmp   ib_cmp    dcmp      0
XLtail  dtail dtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
XLcp    dcp   dcp   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLcml   dcml  dcml  0 0 sg13_lv_nmos w=8u l=0.5u ng=4
XLcmp   dcmp  dcmp  0 0 sg13_lv_nmos w=4u l=0.5u ng=2

.options method=trap
.tran 5n 10u

.control
run

* ------------------------------------------------------------------------------
* enabled, after start-up
* ------------------------------------------------------------------------------
let tail_ua = i(vmtail)*1e6
let cp_ua = i(vmcp)*1e6
let cml_ua = i(vmcml)*1e6
let cmp_ua = i(vmcmp)*1e6
let power_uw = -i(vdd)*v(vdd)*1e6
let res_mv = v(xbias.vres)*1e3
meas tran ib_tail_ua find tail_ua at=4.5u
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
.endc

.end
