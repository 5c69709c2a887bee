Dewbeam system bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* wake 3 moves vcc to the other end of its range
.param vdd_other = {vdd > 2.2 ? 2.1 : 2.3}

* supplies, ramped from zero
vcc vcc 0 pwl(0 0 1u {vdd} 4.6u {vdd} 4.7u {vdd_other})
vddl vddl 0 pwl(0 0 1u {vddl})

* bench reference, drawn while en is high
bref iref 0 i = 50u*tanh(v(iref)/0.05)*(v(en) > 0.5*v(vddl) ? 1 : 0)

* bench levels: en, reset release, three wake-ups (after, before and after a clock edge)
vclock_control clock_control 0 1
vrst_level rst_level 0 pwl(0 0 1505n 0 1505.1n 1)
ven_level en_level 0 pwl(0 0 1200n 0 1200.1n 1 3550n 1 3550.1n 0 3861n 0 3861.1n 1
+ 4050n 1 4050.1n 0 4359n 0 4359.1n 1 4550n 1 4550.1n 0 4861n 0 4861.1n 1)
vcal_level cal_level 0 dc 0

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

* 13 GHz tone at -36 dBm available, gated to 5 ns, 50 ohm source and load
vtone tone 0 sin(0 10m 13G 3450n 0)
bgate rfsrc 0 v = v(tone)*(time < 3455n ? 1 : 0)
rsrc rfsrc rfin 50
rload rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.control
set num_threads=1
save v(vcc) v(vddl) vcc#branch vddl#branch v(rst_n) v(done) v(err) v(en) v(rfout)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(x1.xcore.mid) v(x1.e1) v(x1.c2) v(x1.vbm) v(x1.xcore.ema) v(x1.vcc_core) v(x1.vb2) v(x1.ena)
+ v(x1.xvg.c1) v(x1.xvg.e1) v(x1.xvg.c8) v(x1.xvg.e8)
+ l.x1.xle.l1#branch l.x1.xlb.l1#branch
tran 100p 5u 0 1n
rusage time

* pair current and logic levels
* The coil currents hold for the extracted core, whose devices are renumbered.
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let logic_high = v(vddl)[length(v(vddl)) - 1]
let rst_norm = v(rst_n)/logic_high
let done_norm = v(done)/logic_high
let code_value = (256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+ + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/logic_high
let power = -(v(vcc)*vcc#branch + v(vddl)*vddl#branch)
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
let vce_good1 = v(x1.xvg.c1) - v(x1.xvg.e1)
let vce_good8 = v(x1.xvg.c8) - v(x1.xvg.e8)

* calibration
meas tran t_release when rst_norm=0.5 rise=1
meas tran t_done when done_norm=0.5 rise=1
meas tran code_read find code_value at=3400n
let err_norm = v(err)/logic_high
meas tran err_read find err_norm at=3400n
meas tran ic_cal avg ic_pair from=3300n to=3400n
meas tran power_cal avg power from=3300n to=3400n

* gain over the last 2.5 ns of the tone
meas tran out_high max v(rfout) from=3452.5n to=3455n
meas tran out_low min v(rfout) from=3452.5n to=3455n

* wake-ups, 100 ns after each en edge
meas tran ic_wake1 find ic_pair at=3961n
meas tran ic_wake2 find ic_pair at=4459n
meas tran ic_wake3 find ic_pair at=4961n

* largest collector-emitter voltage over the run
meas tran vce1_run max vce_q1 from=0 to=5u
meas tran vce2_run max vce_q2 from=0 to=5u
meas tran vcem_run max vce_qm from=0 to=5u
meas tran vce_good1_run max vce_good1 from=0 to=5u
meas tran vce_good8_run max vce_good8 from=0 to=5u

* settling after each wake-up, until the next en fall
let en_norm = v(en)/logic_high
meas tran t_on1 when en_norm=0.5 rise=2
meas tran t_off1 when en_norm=0.5 fall=2
meas tran t_on2 when en_norm=0.5 rise=3
meas tran t_off2 when en_norm=0.5 fall=3
meas tran t_on3 when en_norm=0.5 rise=4
let t_off3 = time[length(time) - 1]
let ic_out = abs(ic_pair/ic_cal - 1) gt 0.05
let last_out = vecmax(ic_out*time*(time ge t_on1)*(time le t_off1))
let settle1_ns = 1e9*(vecmin(time + (time le last_out)) - t_on1)
let last_out = vecmax(ic_out*time*(time ge t_on2)*(time le t_off2))
let settle2_ns = 1e9*(vecmin(time + (time le last_out)) - t_on2)
let last_out = vecmax(ic_out*time*(time ge t_on3)*(time le t_off3))
let settle3_ns = 1e9*(vecmin(time + (time le last_out)) - t_on3)
let wake_settle_ns = settle1_ns
if settle2_ns gt wake_settle_ns
  let wake_settle_ns = settle2_ns
end
if settle3_ns gt wake_settle_ns
  let wake_settle_ns = settle3_ns
end
echo "wake settling: $&settle1_ns, $&settle2_ns and $&settle3_ns ns"

let cal_time_us = (t_done - t_release)*1e6
let code = floor(code_read + 0.5)
let power_mw = 1000*power_cal
let ic_cal_ma = 1000*ic_cal
let ic_error = 100*(ic_cal/(100*50u) - 1)
let gain_db = 20*log10((out_high - out_low)/2/5m)
let wake1 = 100*(ic_wake1/ic_cal - 1)
let wake2 = 100*(ic_wake2/ic_cal - 1)
let wake_error = wake1
if abs(wake2) gt abs(wake1)
  let wake_error = wake2
end
let wake_supply = 100*(ic_wake3/ic_cal - 1)
let vce_run = vce1_run
if vce2_run gt vce_run
  let vce_run = vce2_run
end
if vcem_run gt vce_run
  let vce_run = vcem_run
end
if vce_good1_run gt vce_run
  let vce_run = vce_good1_run
end
if vce_good8_run gt vce_run
  let vce_run = vce_good8_run
end
echo "code = $&code"
echo "err = $&err_read"
echo "cal_time_us = $&cal_time_us"
echo "ic_cal_ma = $&ic_cal_ma"
echo "ic_error_pct = $&ic_error"
echo "power_mw = $&power_mw"
echo "gain_db = $&gain_db"
echo "wake_after_edge_pct = $&wake1"
echo "wake_before_edge_pct = $&wake2"
echo "wake_error_pct = $&wake_error"
echo "wake_supply_error_pct = $&wake_supply"
echo "vce_run_max_v = $&vce_run"
echo "wake_settle_ns = $&wake_settle_ns"
.endc
.end
