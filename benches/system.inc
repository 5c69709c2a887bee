* Dewbeam whole-circuit run after calibration
* The including deck sets t_cal, the time by which the search must be done, with the supplies,
* reset and the first en level (en_start). The tone, three power-downs and the figures follow it.
.csparam t_cal={t_cal}
.csparam t_end={t_cal + 1600n}

* power-downs and wake-ups after, before and after a clock edge
vwake_level wake_level 0 pwl(0 1 {t_cal + 150n} 1 {t_cal + 150.1n} 0 {t_cal + 461n} 0 {t_cal + 461.1n} 1
+ {t_cal + 650n} 1 {t_cal + 650.1n} 0 {t_cal + 959n} 0 {t_cal + 959.1n} 1
+ {t_cal + 1150n} 1 {t_cal + 1150.1n} 0 {t_cal + 1461n} 0 {t_cal + 1461.1n} 1)
ben_level en_level 0 v = v(en_start)*v(wake_level)
vcal_level cal_level 0 dc 0
vclock_control clock_control 0 1

* bench reference, drawn while en is high
bref iref 0 i = 50u*tanh(v(iref)/0.05)*(v(en) > 0.5*v(vddl) ? 1 : 0)

.include $ROOT/benches/logic.inc

* 13 GHz tone at -36 dBm available, gated to 5 ns, 50 ohm source and load
vtone tone 0 sin(0 10m 13G {t_cal + 50n} 0)
bgate rfsrc 0 v = v(tone)*(time < {t_cal + 55n} ? 1 : 0)
rsrc rfsrc rfin 50
rload rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.control
set num_threads=1
save v(vcc) v(vddl) vcc#branch vddl#branch v(rst_n) v(done) v(err) v(en) v(rfout) v(en_ack) v(strobe)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(x1.xcore.mid) v(x1.e1) v(x1.c2) v(x1.vbm) v(x1.xcore.ema) v(x1.vcc_core) v(x1.vb2) v(x1.ena)
+ v(x1.xvg.c1) v(x1.xvg.e1) v(x1.xvg.c8) v(x1.xvg.e8)
+ l.x1.xle.l1#branch l.x1.xlb.l1#branch
tran 100p $&t_end 0 1n
rusage time

* schedule after calibration
let t_read = t_cal
let t_read_from = t_read - 100n
let t_tone_from = t_read + 52.5n
let t_tone_to = t_read + 55n
let t_wake1 = t_read + 561n
let t_wake2 = t_read + 1059n
let t_wake3 = t_read + 1561n
let t_last = t_end

* pair current and logic levels
* The coil currents hold for the extracted core, whose devices are renumbered.
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let logic_high = v(vddl)[length(v(vddl)) - 1]
let rst_norm = v(rst_n)/logic_high
let done_norm = v(done)/logic_high
let ack_norm = v(en_ack)/logic_high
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
meas tran code_read find code_value at=$&t_read
meas tran done_read find done_norm at=$&t_read
meas tran vcc_done find v(vcc) at=$&t_done
let err_norm = v(err)/logic_high
meas tran err_read find err_norm at=$&t_read
meas tran ic_cal avg ic_pair from=$&t_read_from to=$&t_read
meas tran power_cal avg power from=$&t_read_from to=$&t_read

* the search that raised done began at the last en_ack rise before it
meas tran t_ack when ack_norm=0.5 rise=last to=$&t_done

* strobe of bit 7, where a short en drop hurt the first logic
let strobe_norm = v(strobe)/logic_high
meas tran t_strobe2 when strobe_norm=0.5 rise=2
let t_strobe2_ns = 1e9*t_strobe2
echo "bit 7 strobe at $&t_strobe2_ns ns"

* gain over the last 2.5 ns of the tone
meas tran out_high max v(rfout) from=$&t_tone_from to=$&t_tone_to
meas tran out_low min v(rfout) from=$&t_tone_from to=$&t_tone_to

* wake-ups, 100 ns after each en edge
meas tran ic_wake1 find ic_pair at=$&t_wake1
meas tran ic_wake2 find ic_pair at=$&t_wake2
meas tran ic_wake3 find ic_pair at=$&t_wake3

* largest collector-emitter voltage over the run
meas tran vce1_run max vce_q1 from=0 to=$&t_last
meas tran vce2_run max vce_q2 from=0 to=$&t_last
meas tran vcem_run max vce_qm from=0 to=$&t_last
meas tran vce_good1_run max vce_good1 from=0 to=$&t_last
meas tran vce_good8_run max vce_good8 from=0 to=$&t_last

* settling after each wake-up, until the next en fall
let en_norm = v(en)/logic_high
let t_pd1 = t_read + 100n
meas tran t_on1 when en_norm=0.5 rise=1 from=$&t_pd1
meas tran t_off1 when en_norm=0.5 fall=1 from=$&t_on1
meas tran t_on2 when en_norm=0.5 rise=1 from=$&t_off1
meas tran t_off2 when en_norm=0.5 fall=1 from=$&t_on2
meas tran t_on3 when en_norm=0.5 rise=1 from=$&t_off2
let t_off3 = t_last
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

* traces for the datasheet, in the run's folder
wrdata system_trace.dat ic_pair code_value done_norm en_norm

let cal_time_us = (t_done - t_release)*1e6
let search_time_us = (t_done - t_ack)*1e6
let code = floor(code_read + 0.5)
let done_level = done_read gt 0.5
let err_level = err_read gt 0.5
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
echo "done_level = $&done_level"
echo "err_level = $&err_level"
echo "vcc_at_done_v = $&vcc_done"
echo "cal_time_us = $&cal_time_us"
echo "search_time_us = $&search_time_us"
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
