Calibration logic co-simulation through d_cosim

.include sg13g2_stdcell.spice

.param target=300

* Supplies, with gnd left as it is because ngspice already takes it for node 0
vlogic vddl 0 {vddl}

* Bench levels in volts of logic value, digitised below
vclock_control clock_control 0 1
vrst_level rst_level 0 pwl(0 0 205n 0 205.1n 1)
ven_level en_level 0 pwl(0 0 105n 0 105.1n 1 2100n 1 2100.1n 0 2507n 0 2507.1n 1)
vcal_level cal_level 0 pwl(0 0 2200n 0 2200.1n 1 2260n 1 2260.1n 0)

* Digital stimulus
aclock clock_control clk_d bench_clock
.model bench_clock d_osc cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
alevels [rst_level en_level cal_level] [rst_d en_d cal_d] level_sense
.model level_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Bridges at vddl with 100 ps edges
.model logic_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1e-15
+ t_rise=100p t_fall=100p
.model logic_sense adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* Input buffers, driven through 200 ohm
ainputs [clk_d rst_d en_d cal_d] [clk_s rst_s en_s cal_s] logic_drive
rclk clk_s clk_i 200
rrst rst_s rst_i 200
ren en_s en_i 200
rcal cal_s cal_i 200
xbuf_clk clk clk_i vddl gnd sg13g2_buf_1
xbuf_rst rst_n rst_i vddl gnd sg13g2_buf_1
xbuf_en en en_i vddl gnd sg13g2_buf_1
xbuf_cal cal cal_i vddl gnd sg13g2_buf_1

* Logic under test
asense [clk rst_n en cal cmp en_ack] [clk_l rst_l en_l cal_l cmp_l ack_l] logic_sense
alogic [clk_l rst_l en_l cal_l cmp_l ack_l]
+ [done_l err_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l en_a_l strobe_l]
+ cal_logic_model
.model cal_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic_cosim.vvp"]
+ delay=100p

* Output buffers, driven through 200 ohm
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
xbuf_done done done_i vddl gnd sg13g2_buf_1
xbuf_err err err_i vddl gnd sg13g2_buf_1
xbuf_code8 code8 code8_i vddl gnd sg13g2_buf_1
xbuf_code7 code7 code7_i vddl gnd sg13g2_buf_1
xbuf_code6 code6 code6_i vddl gnd sg13g2_buf_1
xbuf_code5 code5 code5_i vddl gnd sg13g2_buf_1
xbuf_code4 code4 code4_i vddl gnd sg13g2_buf_1
xbuf_code3 code3 code3_i vddl gnd sg13g2_buf_1
xbuf_code2 code2 code2_i vddl gnd sg13g2_buf_1
xbuf_code1 code1 code1_i vddl gnd sg13g2_buf_1
xbuf_code0 code0 code0_i vddl gnd sg13g2_buf_1
xbuf_en_a en_a en_a_i vddl gnd sg13g2_buf_1
xbuf_strobe strobe strobe_i vddl gnd sg13g2_buf_1

* Stand in for the level shifters with about 6 fF each
xload_done done gnd cap_cmim w=2u l=2u
xload_err err gnd cap_cmim w=2u l=2u
xload_code8 code8 gnd cap_cmim w=2u l=2u
xload_code7 code7 gnd cap_cmim w=2u l=2u
xload_code6 code6 gnd cap_cmim w=2u l=2u
xload_code5 code5 gnd cap_cmim w=2u l=2u
xload_code4 code4 gnd cap_cmim w=2u l=2u
xload_code3 code3 gnd cap_cmim w=2u l=2u
xload_code2 code2 gnd cap_cmim w=2u l=2u
xload_code1 code1 gnd cap_cmim w=2u l=2u
xload_code0 code0 gnd cap_cmim w=2u l=2u
xload_strobe strobe gnd cap_cmim w=2u l=2u

* Return en_a as en_ack through about 25 ns of kit RC and a buffer
xr_ack en_a ack_rc gnd rhigh w=0.5u l=10u
xc_ack ack_rc gnd cap_cmim w=25u l=25u
xbuf_ack en_ack ack_rc vddl gnd sg13g2_buf_1

* Bench-only comparator: high while the code is at or below the target
bcode code_value 0 v=(256*v(code8)+128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)
+ +8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vddl)
bcompare cmp_raw 0 v=v(vddl)*0.5*(1+tanh(20*({target}+0.5-v(code_value))))
rcmp cmp_raw cmp_i 200
xbuf_cmp cmp cmp_i vddl gnd sg13g2_buf_1

.control
set num_threads=1
save v(vddl) v(rst_n) v(en) v(cal) v(done) v(err) v(en_a) v(strobe) v(en_ack) v(code_value)
tran 1n 3u

* Normalise the logic nodes to vddl
let supply = v(vddl)
let rst_norm = v(rst_n) / supply
let en_norm = v(en) / supply
let done_norm = v(done) / supply
let err_norm = v(err) / supply
let en_a_norm = v(en_a) / supply
let strobe_norm = v(strobe) / supply

* Read the search
let t_release = -1
let t_done = -1
meas tran t_release when rst_norm=0.5 rise=1
meas tran t_done when done_norm=0.5 rise=1
meas tran code_read find v(code_value) at=2050n
meas tran done_read find done_norm at=2050n
meas tran err_read find err_norm at=2050n
meas tran en_a_reset max en_a_norm from=100n to=200n

* Read power-down and wake-up
let t_en_rise = -1
let t_en_a_rise = -1
meas tran en_a_off find en_a_norm at=2400n
meas tran t_en_rise when en_norm=0.5 rise=2
meas tran t_en_a_rise when en_a_norm=0.5 rise=2
meas tran code_kept find v(code_value) at=2990n
meas tran done_kept find done_norm at=2990n
meas tran strobe_late max strobe_norm from=2300n to=3000n
rusage time

if t_release < 0
  echo "rst_n never rose"
  quit 1
end
if t_done < 0
  echo "done never rose"
  quit 1
end
if t_en_rise < 0
  echo "en never rose again"
  quit 1
end
if t_en_a_rise < 0
  echo "en_a did not follow en at wake-up"
  quit 1
end

let code_final = floor(code_read + 0.5)
let done_final = floor(done_read + 0.5)
let err_final = floor(err_read + 0.5)
let cal_time_us = (t_done - t_release) * 1e6
let wake_ns = (t_en_a_rise - t_en_rise) * 1e9
let code_after_wake = floor(code_kept + 0.5)
echo "code = $&code_final"
echo "done = $&done_final"
echo "err = $&err_final"
echo "cal_time_us = $&cal_time_us"
echo "en_a_in_reset = $&en_a_reset"
echo "en_a_in_powerdown = $&en_a_off"
echo "wake_ns = $&wake_ns"
echo "code_after_wake = $&code_after_wake"
echo "done_after_wake = $&done_kept"
echo "strobe_after_powerdown = $&strobe_late"
.endc

.end
