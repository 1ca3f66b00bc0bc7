kapseg_ctrl in d_cosim: wake-up, tracking, bubble word, EN clear
.model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kapseg_ctrl.vvp"])

vdvdd dvdd 0 {dvdd}

* 1 MHz clock through 1 kOhm
vclk clk_src 0 pulse(0 {dvdd} 0.5u 10n 10n 0.49u 1u)
rclk clk_src clk 1k

* EN low 60 to 65 us, CORE_OK 5 us after each EN rise
ven en_src 0 pwl(0 0 2u 0 2.01u {dvdd} 60u {dvdd} 60.01u 0 65u 0 65.01u {dvdd})
vok ok_src 0 pwl(0 0 7u 0 7.01u {dvdd} 61u {dvdd} 61.01u 0 70u 0 70.01u {dvdd})

* word: 27 C (C4..C6 high), a 2 us cold glitch at 46 us, cold from 52 us (C3 high),
* a bubble (C2 high, C3 low) from 62 us, 27 C again from 115 us
vc1 c1_src 0 0
vc2 c2_src 0 pwl(0 0 62u 0 62.01u {dvdd} 115u {dvdd} 115.01u 0)
vc3 c3_src 0 pwl(0 0 46u 0 46.01u {dvdd} 48u {dvdd} 48.01u 0 52u 0 52.01u {dvdd} 62u {dvdd} 62.01u 0)
vc4 c4_src 0 {dvdd}
vc5 c5_src 0 {dvdd}
vc6 c6_src 0 {dvdd}

xben en en_src dvdd 0 sg13g2_buf_1
xbok core_ok ok_src dvdd 0 sg13g2_buf_1
xbc1 c1 c1_src dvdd 0 sg13g2_buf_1
xbc2 c2 c2_src dvdd 0 sg13g2_buf_1
xbc3 c3 c3_src dvdd 0 sg13g2_buf_1
xbc4 c4 c4_src dvdd 0 sg13g2_buf_1
xbc5 c5 c5_src dvdd 0 sg13g2_buf_1
xbc6 c6 c6_src dvdd 0 sg13g2_buf_1

xctrl clk en core_ok c1 c2 c3 c4 c5 c6 u1 u2 u3 u4 u5 u6 ready dvdd 0 ctrl

* level_up gate load
cu1 u1 0 20f
cu2 u2 0 20f
cu3 u3 0 20f
cu4 u4 0 20f
cu5 u5 0 20f
cu6 u6 0 20f
cready ready 0 20f

.options method=gear reltol=1e-4
.save v(dvdd) v(en) v(ready) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6)

.control
tran 100n 130u
let rdy = v(ready)/v(dvdd)
let enable = v(en)/v(dvdd)
let uword = (v(u1)/v(dvdd) gt 0.5) + 2*(v(u2)/v(dvdd) gt 0.5) + 4*(v(u3)/v(dvdd) gt 0.5) + 8*(v(u4)/v(dvdd) gt 0.5) + 16*(v(u5)/v(dvdd) gt 0.5) + 32*(v(u6)/v(dvdd) gt 0.5)
let t_stop = time[length(time)-1]

* a failed meas keeps the value it had, so every result starts at -1
let m_en_rise = -1
let m_en_fall = -1
let m_ready_rise = -1
let m_ready_fall = -1
let m_ready_again = -1
let m_u_27c = -1
let m_u_glitch = -1
let m_u_cold = -1
let m_u_off = -1
let m_u_bubble = -1
let m_ready_low = -1
let m_ready_high = -1
meas tran m_en_rise when enable=0.5 rise=1
meas tran m_en_fall when enable=0.5 fall=1
meas tran m_ready_rise when rdy=0.5 rise=1
meas tran m_ready_fall when rdy=0.5 fall=1
meas tran m_ready_again when rdy=0.5 rise=2
meas tran m_u_27c find uword at=45u
meas tran m_u_glitch find uword at=51u
meas tran m_u_cold find uword at=59u
meas tran m_u_off find uword at=61u
meas tran m_u_bubble find uword at=110u
meas tran m_ready_low min v(ready) from=45u to=59.9u
meas tran m_ready_high max v(ready) from=62u to=114.9u

if t_stop < 129.9u
  echo "ctrl_bench = FAILED (transient stopped at $&t_stop s)"
else
  if m_en_rise < 0 or m_ready_rise < 0
    echo "ready_us = FAILED (READY never rose)"
  else
    let ready_us = (m_ready_rise - m_en_rise)/1u
    echo "ready_us = $&ready_us"
  end
  if m_u_27c < 0 or m_u_glitch < 0 or m_u_cold < 0 or m_u_off < 0 or m_u_bubble < 0
    echo "u_word = FAILED (U not sampled)"
  else
    echo "u_word_27c = $&m_u_27c"
    echo "u_word_after_glitch = $&m_u_glitch"
    echo "u_word_cold = $&m_u_cold"
    echo "u_word_en_low = $&m_u_off"
    echo "u_word_bubble = $&m_u_bubble"
  end
  echo "ready_min_tracking_v = $&m_ready_low"
  if m_en_fall < 0 or m_ready_fall < 0
    echo "en_clear_ns = FAILED (READY never fell)"
  else
    let en_clear_ns = (m_ready_fall - m_en_fall)/1n
    echo "en_clear_ns = $&en_clear_ns"
  end
  echo "ready_max_bubble_v = $&m_ready_high"
  if m_ready_again < 0
    echo "recover_us = FAILED (READY never rose after the bubble)"
  else
    let recover_us = (m_ready_again - 115u)/1u
    echo "recover_us = $&recover_us"
  end
end
.endc
.end
