* Dewbeam calibration logic and its bench drivers
* The including deck drives rst_level, en_level and cal_level and ties clock_control high.

* digital stimulus, 50 MHz bench clock
aclock clock_control clk_d bench_clock
.model bench_clock d_osc cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
alevels [rst_level en_level cal_level] [rst_d en_d cal_d] level_sense
.model level_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* bridges at vddl with 100 ps edges
.model logic_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1e-15
+ t_rise=100p t_fall=100p
.model logic_sense adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* bench inputs through 200 ohm and kit buffers
* The clock reaches the logic through its bridge's ramp alone, because no analog node hangs
* on it and its edges through a buffer took a third of the run's time steps.
ainputs [clk_d rst_d en_d cal_d] [clk_s rst_s en_s cal_s] logic_drive
rrst rst_s rst_i 200
ren en_s en_i 200
rcal cal_s cal_i 200
xbuf_rst rst_n rst_i vddl 0 sg13g2_buf_1
xbuf_en en en_i vddl 0 sg13g2_buf_1
xbuf_cal cal cal_i vddl 0 sg13g2_buf_1

* calibration logic, co-simulated
asense [clk_s rst_n en cal cmp en_ack] [clk_l rst_l en_l cal_l cmp_l ack_l] logic_sense
alogic [clk_l rst_l en_l cal_l cmp_l ack_l]
+ [done_l err_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l en_a_l strobe_l]
+ cal_logic_model
.model cal_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic_cosim.vvp"]
+ delay=100p

* logic outputs, kit buffers at vddl
aoutputs [done_l err_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l en_a_l strobe_l]
+ [done_s err_s code8_s code7_s code6_s code5_s code4_s code3_s code2_s code1_s code0_s en_a_s strobe_s]
+ logic_drive
rdone done_s done_i 200
rerr err_s err_i 200
rcode8 code8_s code8_i 200
rcode7 code7_s code7_i 200
rcode6 code6_s code6_i 200
rcode5 code5_s code5_i 200
rcode4 code4_s code4_i 200
rcode3 code3_s code3_i 200
rcode2 code2_s code2_i 200
rcode1 code1_s code1_i 200
rcode0 code0_s code0_i 200
ren_a en_a_s en_a_i 200
rstrobe strobe_s strobe_i 200
xbuf_done done done_i vddl 0 sg13g2_buf_1
xbuf_err err err_i vddl 0 sg13g2_buf_1
xbuf_code8 code8 code8_i vddl 0 sg13g2_buf_1
xbuf_code7 code7 code7_i vddl 0 sg13g2_buf_1
xbuf_code6 code6 code6_i vddl 0 sg13g2_buf_1
xbuf_code5 code5 code5_i vddl 0 sg13g2_buf_1
xbuf_code4 code4 code4_i vddl 0 sg13g2_buf_1
xbuf_code3 code3 code3_i vddl 0 sg13g2_buf_1
xbuf_code2 code2 code2_i vddl 0 sg13g2_buf_1
xbuf_code1 code1 code1_i vddl 0 sg13g2_buf_1
xbuf_code0 code0 code0_i vddl 0 sg13g2_buf_1
xbuf_en_a en_a en_a_i vddl 0 sg13g2_buf_1
xbuf_strobe strobe strobe_i vddl 0 sg13g2_buf_1
