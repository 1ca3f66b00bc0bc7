comparator: trip points and hysteresis, supply current, power-down current, wake time
.param cmmv=460
.param cm={cmmv*1m}
VA avdd 0 {vdd}

* A: triangle of INP around INN at 50 mV/s, PD low
* a faster ramp reads wider trips, because the latch regenerates slowly just past a trip
VACA avdd ava 0
XMGA vga vga avdd avdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IGA vga 0 0.72u
VPA pda 0 0
VINPA inpas 0 dc {cm-5m} ac 1 pwl(0 {cm-5m} 1m {cm-5m} 201m {cm+5m} 401m {cm-5m})
RINPA inpas inpaa 400k
VIINA inpaa inpa 0
VINNA innas 0 {cm}
RINNA innas inna 200k
XA inpa inna outa vga pda ava 0 comparator
XLA 0 outa 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CLA outa 0 5f

* B: power-down, wake-up and supply current at +-5 mV
* PD high to 30 us (VG biased to 20 us, then at AVDD), +5 mV, step to -5 mV at 80 us,
* PD high again from 180 to 200 us
* VG follows PD as the core does: the sink stops and VG is pulled to AVDD
VACB avdd avb 0
XMGB vgb vgb avdd avdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IGB vgb 0 pwl(0 0.72u 20u 0.72u 20.05u 0 30u 0 30.05u 0.72u 180u 0.72u 180.05u 0 200u 0 200.05u 0.72u)
XMUB vgb vgoffb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VVGB vgoffb 0 pwl(0 {vdd} 20u {vdd} 20.05u 0 30u 0 30.05u {vdd} 180u {vdd} 180.05u 0 200u 0 200.05u {vdd})
VPB pdbs 0 pwl(0 {vdd} 30u {vdd} 30.05u 0 180u 0 180.05u {vdd} 200u {vdd} 200.05u 0)
RPB pdbs pdb 1k
VINPB inpbs 0 pwl(0 {cm+5m} 80u {cm+5m} 80.1u {cm-5m})
RINPB inpbs inpb 400k
VINNB innbs 0 {cm}
RINNB innbs innb 200k
XB inpb innb outb vgb pdb avb 0 comparator
XLB 0 outb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CLB outb 0 5f

.options method=gear reltol=1e-4
.control
save v(avdd) v(inpa) v(inna) v(outa) v(outb) i(VACB) i(VIINA)
let failed = 0
foreach tag 370 460 550
  alterparam cmmv = $tag
  reset

  * input capacitance at INP, low state
  op
  ac lin 1 10k 10k
  let cin = imag(i(VIINA))/(2*pi*10e3)*1e15
  echo "cin_ff_$tag = $&cin"

  tran 0.1u 401m 0 100u
  let half = v(avdd)[0]/2
  let dmv = (v(inpa) - v(inna))*1e3

  * trip points relative to INN
  let tr = 999
  let tf = 999
  meas tran tr find dmv when v(outa)=$&half rise=1 > /dev/null
  meas tran tf find dmv when v(outa)=$&half fall=1 > /dev/null
  if tr < 900 & tf < 900
    let hy = tr - tf
    let off = (tr + tf)/2
    echo "trip_rise_mv_$tag = $&tr"
    echo "trip_fall_mv_$tag = $&tf"
    echo "hyst_mv_$tag = $&hy"
    echo "offset_mv_$tag = $&off"
  else
    echo "trip_rise_mv_$tag = FAILED"
    echo "trip_fall_mv_$tag = FAILED"
    echo "hyst_mv_$tag = FAILED"
    echo "offset_mv_$tag = FAILED"
    let failed = failed + 1
  end

  * power-down current with VG still biased, so the block's own switches are tested
  let ipd = -1
  meas tran ipd avg i(VACB) from=10u to=20u > /dev/null
  if ipd > -1
    let ipd = ipd*1e9
    echo "pd_na_$tag = $&ipd"
  else
    echo "pd_na_$tag = FAILED"
    let failed = failed + 1
  end

  * wake-up at +5 mV, PD falls at 30 us
  let tw = -1
  meas tran tw when v(outb)=$&half rise=1 td=30u > /dev/null
  let omin = -1
  meas tran omin min v(outb) from=$&tw to=80u > /dev/null
  if tw > 30u & omin > half
    let tw = (tw - 30.025u)*1e6
    echo "wake_us_$tag = $&tw"
  else
    echo "wake_us_$tag = FAILED"
    let failed = failed + 1
  end

  * supply current with OUT high
  let ih = -1
  meas tran ih avg i(VACB) from=60u to=80u > /dev/null
  if ih > 0
    let ih = ih*1e9
    echo "idd_na_$tag = $&ih"
  else
    echo "idd_na_$tag = FAILED"
    let failed = failed + 1
  end

  * running decision after a step from +5 to -5 mV at 80 us
  let tflip = -1
  meas tran tflip when v(outb)=$&half fall=1 td=80u > /dev/null
  if tflip > 80u & tflip < 180u
    let tflip = (tflip - 80.05u)*1e6
    echo "flip_us_$tag = $&tflip"
  else
    echo "flip_us_$tag = FAILED"
    let failed = failed + 1
  end

  * wake-up at -5 mV, PD falls at 200 us: OUT must stay low throughout
  let ovn = 9
  meas tran ovn max v(outb) from=200u to=260u > /dev/null
  echo "wake_neg_out_max_v_$tag = $&ovn"
  if ovn > half
    echo "wake_neg_$tag = FAILED"
    let failed = failed + 1
  end
  let il = -1
  meas tran il avg i(VACB) from=240u to=260u > /dev/null
  if il > 0
    let il = il*1e9
    echo "idd_outlow_na_$tag = $&il"
  else
    echo "idd_outlow_na_$tag = FAILED"
    let failed = failed + 1
  end

  destroy all
end
echo "failed_checks = $&failed"
.endc
.end
