level_up, level_down and dvdd_sense: delays, static currents, DVDD loss
* supplies, one ammeter per block
VA avdd 0 {vdd}
VAU1 avdd au1 0
VAU2 avdd au2 0
VAS avdd as 0
VD dvdd 0 pwl(0 {dvdd} 30u {dvdd} 30.1u 0 130u 0 130.1u {dvdd})
VDU1 dvdd du1 0
VDL dvdd dl 0
VDB dvdd db 0

* DVDD-domain inputs, 10 ns edges into kit buffers
VIN pin 0 pwl(0 0 2u 0 2.01u {dvdd} 12u {dvdd} 12.01u 0 20u 0 20.01u {dvdd})
XB1 inu pin db 0 sg13g2_buf_1
XB2 inen pin db 0 sg13g2_buf_1

* level_up under test, switch gates as load
XU1 inu ou oub du1 au1 0 level_up
CU1 ou 0 20f
CU2 oub 0 20f

* EN path: level_up into dvdd_sense
XU2 inen en enb dvdd au2 0 level_up
CE1 en 0 20f
CE2 enb 0 20f
XS1 dvdd enb pd pdb as 0 dvdd_sense
* PD and PDB fan out to every block's power-down switch
CP1 pd 0 100f
CP2 pdb 0 100f

* AVDD-domain input for level_down, adc_bridge input as load
VIL pind 0 pwl(0 0 3u 0 3.01u {vdd} 13u {vdd} 13.01u 0)
RIL pind ind 1k
XD1 ind od dl 0 level_down
CD1 od 0 5f

.options method=gear reltol=1e-4
.control
save v(avdd) v(dvdd) v(inu) v(ou) v(oub) v(ind) v(od) v(pd) v(pdb)
save i(VAU1) i(VAS) i(VDU1) i(VDL)
tran 0.2n 140u 0 20n
let ha = v(avdd)[0]/2
let hd = v(dvdd)[0]/2
let top = v(avdd)[0]
let dtop = v(dvdd)[0]
let failed = 0

* level_up delays
let m = -1
meas tran m trig v(inu) val=$&hd rise=1 targ v(ou) val=$&ha rise=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_up_tpd_up_ns = $&x"
else
  echo "level_up_tpd_up_ns = FAILED"
  let failed = failed + 1
end
let m = -1
meas tran m trig v(inu) val=$&hd fall=1 targ v(ou) val=$&ha fall=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_up_tpd_down_ns = $&x"
else
  echo "level_up_tpd_down_ns = FAILED"
  let failed = failed + 1
end

let m = -1
meas tran m trig v(inu) val=$&hd rise=1 targ v(oub) val=$&ha fall=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_up_outb_tpd_fall_ns = $&x"
else
  echo "level_up_outb_tpd_fall_ns = FAILED"
  let failed = failed + 1
end
let m = -1
meas tran m trig v(inu) val=$&hd fall=1 targ v(oub) val=$&ha rise=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_up_outb_tpd_rise_ns = $&x"
else
  echo "level_up_outb_tpd_rise_ns = FAILED"
  let failed = failed + 1
end

* level_up levels, OUT with IN high then low, OUTB its complement
meas tran m find v(ou) at=11.5u > /dev/null
meas tran n find v(oub) at=11.5u > /dev/null
if m < 0.95*top or n > 0.05*top
  echo "level_up_high_state = FAILED"
  let failed = failed + 1
end
meas tran m find v(ou) at=19.5u > /dev/null
meas tran n find v(oub) at=19.5u > /dev/null
if m > 0.05*top or n < 0.95*top
  echo "level_up_low_state = FAILED"
  let failed = failed + 1
end

* level_up static currents, averaged
let m = -1e30
meas tran m avg i(VAU1) from=6u to=11.5u > /dev/null
let x = m*1e9
echo "level_up_iavdd_high_na = $&x"
meas tran m avg i(VAU1) from=15u to=19.5u > /dev/null
let x = m*1e9
echo "level_up_iavdd_low_na = $&x"
meas tran m avg i(VDU1) from=6u to=11.5u > /dev/null
let x = m*1e9
echo "level_up_idvdd_high_na = $&x"
meas tran m avg i(VDU1) from=15u to=19.5u > /dev/null
let x = m*1e9
echo "level_up_idvdd_low_na = $&x"

* level_down delays, from IN at DVDD/2 because the first inverter switches near 0.5 V
let m = -1
meas tran m trig v(ind) val=$&hd rise=1 targ v(od) val=$&hd rise=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_down_tpd_up_ns = $&x"
else
  echo "level_down_tpd_up_ns = FAILED"
  let failed = failed + 1
end
let m = -1
meas tran m trig v(ind) val=$&hd fall=1 targ v(od) val=$&hd fall=1 > /dev/null
if m > 0
  let x = m*1e9
  echo "level_down_tpd_down_ns = $&x"
else
  echo "level_down_tpd_down_ns = FAILED"
  let failed = failed + 1
end
meas tran m find v(od) at=12.5u > /dev/null
meas tran n find v(od) at=19.5u > /dev/null
if m < 0.95*dtop or n > 0.05*dtop
  echo "level_down_states = FAILED"
  let failed = failed + 1
end

* level_down static currents from DVDD, averaged
meas tran m avg i(VDL) from=6u to=12.5u > /dev/null
let x = m*1e9
echo "level_down_idvdd_high_na = $&x"
meas tran m avg i(VDL) from=15u to=19.5u > /dev/null
let x = m*1e9
echo "level_down_idvdd_low_na = $&x"

* dvdd_sense: PD low with EN high, high with EN low
meas tran m find v(pd) at=11.5u > /dev/null
echo "dvdd_sense_pd_en_high_v = $&m"
if m > 0.05*top
  echo "dvdd_sense_pd_en_high = FAILED"
  let failed = failed + 1
end
meas tran m find v(pd) at=19.5u > /dev/null
echo "dvdd_sense_pd_en_low_v = $&m"
if m < 0.95*top
  echo "dvdd_sense_pd_en_low = FAILED"
  let failed = failed + 1
end

* DVDD drops to 0 at 30 us with EN high, PD must rise
let m = -1
meas tran m trig v(dvdd) val=$&hd fall=1 targ v(pd) val=$&ha rise=2 > /dev/null
if m > 0
  let x = m*1e6
  echo "dvdd_sense_pd_dvdd_off_us = $&x"
else
  echo "dvdd_sense_pd_dvdd_off_us = FAILED"
  let failed = failed + 1
end
meas tran m find v(pd) at=129.5u > /dev/null
echo "dvdd_sense_pd_dvdd_off_v = $&m"
if m < 0.95*top
  echo "dvdd_sense_pd_dvdd_off = FAILED"
  let failed = failed + 1
end

* DVDD back at 130 us, EN still high, PD must fall again
meas tran m find v(pd) at=139.5u > /dev/null
echo "dvdd_sense_pd_dvdd_back_v = $&m"
if m > 0.05*top
  echo "dvdd_sense_pd_dvdd_back = FAILED"
  let failed = failed + 1
end

* dvdd_sense currents, averaged
meas tran m avg i(VAS) from=6u to=11.5u > /dev/null
let x = m*1e9
echo "dvdd_sense_iavdd_present_na = $&x"
meas tran m avg i(VAS) from=15u to=19.5u > /dev/null
let x = m*1e9
echo "dvdd_sense_iavdd_pd_na = $&x"
meas tran m avg i(VAS) from=110u to=129.5u > /dev/null
let x = m*1e9
echo "dvdd_sense_iavdd_absent_na = $&x"

echo "level_shift_failed_checks = $&failed"
.endc
.end
