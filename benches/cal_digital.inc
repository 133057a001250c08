* ============================================================================
* cal_digital.inc       calibration logic with its kit-cell interface
* ============================================================================
* Needs the kit's standard-cell netlist and the global parameters vdd and
* force_code. The library is built by "make cosim", and $ROOT is the
* project's root.

.subckt dulna_cal_io clk_in enable rst_n override_en
+ override_code3 override_code2 override_code1 override_code0 above_in
+ gain_low_req pd
+ code3 code2 code1 code0 det_reset track strobe done gain_low vdd vss

* ----------------------------------------------------------------------------
* Clock and comparator return
* ----------------------------------------------------------------------------

xclock_buffer clk_buf   clk_in   vdd vss sg13g2_buf_1
xabove_buffer above_buf above_in vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog to logic
* ----------------------------------------------------------------------------

asense [%vd(clk_buf vss) %vd(rst_n vss) %vd(enable vss) %vd(override_en vss)
+       %vd(override_code3 vss) %vd(override_code2 vss) %vd(override_code1 vss)
+       %vd(override_code0 vss) %vd(above_buf vss) %vd(gain_low_req vss) %vd(pd vss)]
+      [d_clk d_rst_n d_enable d_override_en
+       d_override3 d_override2 d_override1 d_override0 d_above d_gain_low_req d_pd]
+      dulna_cal_sense
.model dulna_cal_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+      rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* Node order follows in_vec and out_vec from the most significant bit down.
* The library sends code2..0 and det_reset inverted, so that the operating
* point, where d_cosim holds its outputs low, sees code 7 and det_reset high.
alogic [d_clk d_rst_n d_enable d_override_en
+       d_override3 d_override2 d_override1 d_override0 d_above d_gain_low_req d_pd]
+      [d_code3 ~d_code2 ~d_code1 ~d_code0 ~d_det_reset d_track d_strobe d_done d_gain_low]
+      dulna_cal_logic
.model dulna_cal_logic d_cosim simulation="$ROOT/build/cosim/dulna_cal_cosim.so"
+      delay=100p

* ----------------------------------------------------------------------------
* Logic to analog
* ----------------------------------------------------------------------------

adrive [d_det_reset d_track d_strobe d_done d_gain_low]
+      [det_reset_d track_d strobe_d done_d gain_low_d]
+      dulna_cal_drive
.model dulna_cal_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      input_load=1f t_rise=100p t_fall=100p

* A bench may set force_code (0 to 15) to pin the bank code at the operating
* point of a later .ac run, where d_cosim holds its outputs at reset. It is
* -1, and has no effect, during the calibration transient.
acode3 [d_code3] [code3_d] dulna_cal_code3
acode2 [d_code2] [code2_d] dulna_cal_code2
acode1 [d_code1] [code1_d] dulna_cal_code1
acode0 [d_code0] [code0_d] dulna_cal_code0
.model dulna_cal_code3 dac_bridge out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
+      out_low={force_code < 0 ? 0 : vdd*(floor(force_code/8) - 2*floor(force_code/16))}
+      out_high={force_code < 0 ? vdd : vdd*(floor(force_code/8) - 2*floor(force_code/16))}
.model dulna_cal_code2 dac_bridge out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
+      out_low={force_code < 0 ? 0 : vdd*(floor(force_code/4) - 2*floor(force_code/8))}
+      out_high={force_code < 0 ? vdd : vdd*(floor(force_code/4) - 2*floor(force_code/8))}
.model dulna_cal_code1 dac_bridge out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
+      out_low={force_code < 0 ? 0 : vdd*(floor(force_code/2) - 2*floor(force_code/4))}
+      out_high={force_code < 0 ? vdd : vdd*(floor(force_code/2) - 2*floor(force_code/4))}
.model dulna_cal_code0 dac_bridge out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
+      out_low={force_code < 0 ? 0 : vdd*(force_code - 2*floor(force_code/2))}
+      out_high={force_code < 0 ? vdd : vdd*(force_code - 2*floor(force_code/2))}

* Delay cells hold code and det_reset back, so track is open before either
* moves (break-before-make).
xdelay_code3     code3_late     code3_d     vdd vss sg13g2_dlygate4sd3_1
xdelay_code2     code2_late     code2_d     vdd vss sg13g2_dlygate4sd3_1
xdelay_code1     code1_late     code1_d     vdd vss sg13g2_dlygate4sd3_1
xdelay_code0     code0_late     code0_d     vdd vss sg13g2_dlygate4sd3_1
xdelay_det_reset det_reset_late det_reset_d vdd vss sg13g2_dlygate4sd3_1

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

xdriver_code3     code3     code3_late     vdd vss sg13g2_buf_1
xdriver_code2     code2     code2_late     vdd vss sg13g2_buf_1
xdriver_code1     code1     code1_late     vdd vss sg13g2_buf_1
xdriver_code0     code0     code0_late     vdd vss sg13g2_buf_1
xdriver_det_reset det_reset det_reset_late vdd vss sg13g2_buf_1
xdriver_track     track     track_d        vdd vss sg13g2_buf_2
xdriver_strobe    strobe    strobe_d       vdd vss sg13g2_buf_4
xdriver_done      done      done_d         vdd vss sg13g2_buf_1
xdriver_gain_low  gain_low  gain_low_d     vdd vss sg13g2_buf_1

.ends dulna_cal_io
