dvdd_sense: DVDD thresholds and sense-node edges on a slow DVDD ramp
VA avdd 0 {vdd}
VAS avdd as 0
VD dvdd 0 pwl(0 0 1m {dvdd} 2m 0)
* ENB low, so PD follows the sense alone
VE enb 0 0
XS1 dvdd enb pd pdb as 0 dvdd_sense
CP1 pd 0 100f
CP2 pdb 0 100f

.options method=gear reltol=1e-4
.control
save v(avdd) v(dvdd) v(pd) v(xs1.s) i(VAS)
tran 2u 2m 0 1u
let ha = v(avdd)[0]/2
let lo = v(avdd)[0]*0.1
let hi = v(avdd)[0]*0.9
let dv = v(dvdd)
let failed = 0

* DVDD where PD is released on the way up and asserted on the way down
let m = -1
meas tran m find dv when v(pd)=$&ha fall=1 > /dev/null
if m > 0
  echo "dvdd_sense_release_dvdd_v = $&m"
else
  echo "dvdd_sense_release_dvdd_v = FAILED"
  let failed = failed + 1
end
let m = -1
meas tran m find dv when v(pd)=$&ha rise=1 > /dev/null
if m > 0
  echo "dvdd_sense_assert_dvdd_v = $&m"
else
  echo "dvdd_sense_assert_dvdd_v = FAILED"
  let failed = failed + 1
end

* time the sense node spends between 10 and 90 % while DVDD moves 1.2 V/ms
let m = -1
meas tran m trig v(xs1.s) val=$&hi fall=1 targ v(xs1.s) val=$&lo fall=1 > /dev/null
if m > 0
  let x = m*1e6
  echo "dvdd_sense_s_fall_us = $&x"
else
  echo "dvdd_sense_s_fall_us = FAILED"
  let failed = failed + 1
end
let m = -1
meas tran m trig v(xs1.s) val=$&lo rise=1 targ v(xs1.s) val=$&hi rise=1 > /dev/null
if m > 0
  let x = m*1e6
  echo "dvdd_sense_s_rise_us = $&x"
else
  echo "dvdd_sense_s_rise_us = FAILED"
  let failed = failed + 1
end

* charge drawn over the whole ramp, crowbar included
meas tran m integ i(VAS) from=0 to=2m > /dev/null
let x = m*1e12
echo "dvdd_sense_ramp_charge_pc = $&x"

echo "dvdd_sense_failed_checks = $&failed"
.endc
.end
