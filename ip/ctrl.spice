* kapseg_ctrl RTL in Icarus through d_cosim, kit buffers on its outputs
.subckt ctrl CLK EN CORE_OK C1 C2 C3 C4 C5 C6 U1 U2 U3 U4 U5 U6 READY DVDD VSS

* One threshold only: between in_low and in_high the bridge sends X, which Icarus takes as a
* second clock edge and which the synchronisers would capture.
ain [%vd(CLK VSS) %vd(EN VSS) %vd(CORE_OK VSS) %vd(C6 VSS) %vd(C5 VSS) %vd(C4 VSS)
+ %vd(C3 VSS) %vd(C2 VSS) %vd(C1 VSS)]
+ [clk_d en_d core_ok_d c6_d c5_d c4_d c3_d c2_d c1_d] ctrl_in
.model ctrl_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* The bridge hands a vector port over MSB first, so c[5] is C6 and u[5] is U6.
* The deck supplies the model card, because it holds the path of the compiled RTL.
acosim [clk_d en_d core_ok_d c6_d c5_d c4_d c3_d c2_d c1_d]
+ [u6_d u5_d u4_d u3_d u2_d u1_d ready_d] kapseg_ctrl_cosim

aout [u6_d u5_d u4_d u3_d u2_d u1_d ready_d]
+ [%vd(u6_a VSS) %vd(u5_a VSS) %vd(u4_a VSS) %vd(u3_a VSS) %vd(u2_a VSS) %vd(u1_a VSS)
+ %vd(ready_a VSS)] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)

* output drivers
xout_u1 U1 u1_a DVDD VSS sg13g2_buf_1
xout_u2 U2 u2_a DVDD VSS sg13g2_buf_1
xout_u3 U3 u3_a DVDD VSS sg13g2_buf_1
xout_u4 U4 u4_a DVDD VSS sg13g2_buf_1
xout_u5 U5 u5_a DVDD VSS sg13g2_buf_1
xout_u6 U6 u6_a DVDD VSS sg13g2_buf_1
xout_ready READY ready_a DVDD VSS sg13g2_buf_1
.ends ctrl
