Kapseg func: whole circuit, EN cycled with 2 pF on VREF, VREF after the second READY
.model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kapseg_ctrl.vvp"])
.include ip/kapseg.spice
.options method=gear reltol=1e-4

* search=1 is the 27 C trim search at AVDD 3.3 V with CLK held; search=0 is the run
.param search=1 code=8 tstep=6u tsearch=24u
.param tdown={search ? 1 : 100u}

Vcorner VDD_CORNER 0 {vdd}
Vavdd AVDD 0 {search*3.3 + (1-search)*vdd}
Vdvdd DVDD 0 {dvdd}

* pins through kit buffers on DVDD
Ven EN_SRC 0 PWL(0 0 1u 0 1.02u {dvdd} {tdown} {dvdd} {tdown+20n} 0 {tdown+20u} 0 {tdown+20.02u} {dvdd})
Vclk CLK_SRC 0 PULSE(0 {dvdd*(1-search)} 0.5u 10n 10n 0.49u 1u)
XBEN EN EN_SRC DVDD 0 sg13g2_buf_1
XBCLK CLK CLK_SRC DVDD 0 sg13g2_buf_1

* trim word: steps 0 to 15 from tsearch in the search, the chosen code in the run
BT0 TB0 0 V={dvdd}*({search}*(floor(min(15,max(0,floor((time-{tsearch})/{tstep}))))-2*floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/2))+(1-{search})*(floor({code})-2*floor({code}/2)))
BT1 TB1 0 V={dvdd}*({search}*(floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/2)-2*floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/4))+(1-{search})*(floor({code}/2)-2*floor({code}/4)))
BT2 TB2 0 V={dvdd}*({search}*(floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/4)-2*floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/8))+(1-{search})*(floor({code}/4)-2*floor({code}/8)))
BT3 TB3 0 V={dvdd}*({search}*(floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/8)-2*floor(min(15,max(0,floor((time-{tsearch})/{tstep})))/16))+(1-{search})*(floor({code}/8)-2*floor({code}/16)))
RT0 TB0 TF0 10k
RT1 TB1 TF1 10k
RT2 TB2 TF2 10k
RT3 TB3 TF3 10k
CT0 TF0 0 1p
CT1 TF1 0 1p
CT2 TF2 0 1p
CT3 TF3 0 1p
XBT0 TRIM0 TF0 DVDD 0 sg13g2_buf_1
XBT1 TRIM1 TF1 DVDD 0 sg13g2_buf_1
XBT2 TRIM2 TF2 DVDD 0 sg13g2_buf_1
XBT3 TRIM3 TF3 DVDD 0 sg13g2_buf_1

XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg
CLOAD VREF 0 2p
CREADY READY 0 20f

.control
set corner_temp = $temp
let corner_vdd = @vcorner[dc]

* trim search
option temp=27
save v(VREF)
tran 0.2u 120u
let vcode = vector(16)
let k = 0
while k < 16
  let tk = 24u + (k + 1) * 6u - 0.3u
  meas tran vk find v(VREF) at=$&tk
  let vcode[k] = vk
  let k = k + 1
end
let err = abs(vcode - 1.0)
let best = 0
let k = 1
while k < 16
  if err[k] < err[best]
    let best = k
  end
  let k = k + 1
end
print vcode > trim_search.txt
echo "trim_code = $&best"

* run at the corner with the chosen code
alterparam search=0
alterparam code=$&best
reset
option temp=$corner_temp
save v(VREF) v(READY) v(EN)
tran 0.1u 230u
meas tran ready1_us when v(READY)=0.6 rise=1
meas tran ready2_us when v(READY)=0.6 rise=2
meas tran vref_v avg v(VREF) from=225u to=230u
let ready1_us = ready1_us * 1e6 - 1
let ready2_us = ready2_us * 1e6 - 120
echo "ready_first_us = $&ready1_us"
echo "ready_second_us = $&ready2_us"
echo "vref_v = $&vref_v"
wrdata func_run.txt v(VREF) v(READY)
.endc
.end
