tail_dac bench: tail current per code, output resistance and headroom
* =============================================================================
* tail_dac.sp              Tail DAC transfer, output resistance, headroom
* =============================================================================

* supply and bias
Vdd     vdd       0         {vdd}
Vref    ref       0         {vdd}
Ibias   ref       ib_tail   500u
Cbias   ib_tail   0         40f

* code inputs, static, through a driver's output resistance
Va4     code4     0         0
Va3     code3     0         0
Va2     code2     0         0
Va1     code1     0         0
Va0     code0     0         0
Ra4     code4     a4        1k
Ra3     code3     a3        1k
Ra2     code2     a2        1k
Ra1     code1     a1        1k
Ra0     code0     a0        1k

* tail held near the core's common source
Vtail   hold      0         0.6
Rtail   hold      tail      1

Xdac vdd 0 ib_tail a4 a3 a2 a1 a0 tail tail_dac

.options method=trap
.csparam supply = {vdd}

.control
* results live in the constants plot, so they survive each new op
let low = 0
let high = 0
let tail_ma_code31 = 0
let dac_min_step_ua = 1e9

* ------------------------------------------------------------------------------
* current per code, tail at 0.6 V
* ------------------------------------------------------------------------------
let codes = vector(32)
let itail = vector(32)
let k = 0
while k < 32
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8) - 2*floor(k/16)
  let bit4 = floor(k/16)
  alter va0 dc = supply*bit0
  alter va1 dc = supply*bit1
  alter va2 dc = supply*bit2
  alter va3 dc = supply*bit3
  alter va4 dc = supply*bit4
  op
  let itail[k] = -i(vtail)
  let k = k + 1
end

let tail_ma_code0 = itail[0]*1e3
let tail_ma_code16 = itail[16]*1e3
let tail_ma_code31 = itail[31]*1e3
echo "tail_ma_code0 = $&tail_ma_code0"
echo "tail_ma_code16 = $&tail_ma_code16"
echo "tail_ma_code31 = $&tail_ma_code31"

* straight-line fit I = I0 + code*Ilsb over every code
let slope = (mean(codes*itail) - mean(codes)*mean(itail)) / (mean(codes*codes) - mean(codes)^2)
let dac_ilsb_ua = slope*1e6
let dac_i0_ma = (mean(itail) - slope*mean(codes))*1e3
let dac_inl_lsb = vecmax(abs(itail - (dac_i0_ma*1e-3 + slope*codes)))/slope
echo "dac_i0_ma = $&dac_i0_ma"
echo "dac_ilsb_ua = $&dac_ilsb_ua"
echo "dac_inl_lsb = $&dac_inl_lsb"

* smallest step, negative means non-monotonic
let k = 0
while k < 31
  let step = (itail[k+1] - itail[k])*1e6
  if step < dac_min_step_ua
    let dac_min_step_ua = step
  end
  let k = k + 1
end
echo "dac_min_step_ua = $&dac_min_step_ua"

* ------------------------------------------------------------------------------
* output resistance at code 16
* ------------------------------------------------------------------------------
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter va4 dc = supply
alter vtail dc = 0.55
op
let low = -i(vtail)
alter vtail dc = 0.65
op
let high = -i(vtail)
let dac_rout_ohm = 0.1/(high - low)
let dac_supply_uw = -i(vdd)*supply*1e6
echo "dac_rout_ohm = $&dac_rout_ohm"
echo "dac_supply_uw = $&dac_supply_uw"

* ------------------------------------------------------------------------------
* headroom, code 31 with tail at 0.4 V
* ------------------------------------------------------------------------------
alter va0 dc = supply
alter va1 dc = supply
alter va2 dc = supply
alter va3 dc = supply
alter vtail dc = 0.4
op
let tail_ma_code31_0v4 = -i(vtail)*1e3
let headroom_loss_pct = (1 - tail_ma_code31_0v4/tail_ma_code31)*100
let bit4_vdsat_mv = @n.xdac.xm7.nsg13_lv_nmos[vdss]*1e3
echo "tail_ma_code31_0v4 = $&tail_ma_code31_0v4"
echo "headroom_loss_pct = $&headroom_loss_pct"
echo "bit4_vdsat_mv = $&bit4_vdsat_mv"
.endc

.end
