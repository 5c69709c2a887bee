Dewbeam supply order, vcc first
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* supplies, vcc first and vddl 2 us later
vcc vcc 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 2u 0 3u {vddl})

* bench reference, drawn while en is high
bref iref 0 i = 50u*tanh(v(iref)/0.05)*(v(en) > 0.5*v(vddl) ? 1 : 0)

* bench levels: en and reset release as in the system bench, so the logic may start before the later supply
vclock_control clock_control 0 1
vrst_level rst_level 0 pwl(0 0 1505n 0 1505.1n 1)
ven_level en_level 0 pwl(0 0 1200n 0 1200.1n 1)
vcal_level cal_level 0 dc 0

.include $ROOT/benches/logic.inc

* ports, terminated
rin rfin 0 50
rout rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.control
set num_threads=1
save v(vcc) v(vddl) v(rst_n) v(done) v(err) v(en) v(en_ack) v(cmp)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(x1.xcore.mid) v(x1.e1) v(x1.c2) v(x1.vbm) v(x1.xcore.ema)
+ v(x1.xvg.c1) v(x1.xvg.e1) v(x1.xvg.c8) v(x1.xvg.e8)
+ l.x1.xle.l1#branch l.x1.xlb.l1#branch
echo "vcc_first: ramping the supplies"
tran 100p 5u 0 1n
rusage time

* logic levels and the pair current at the end
let logic_high = v(vddl)[length(v(vddl)) - 1]
let done_norm = v(done)/logic_high
let code_value = (256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+ + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/logic_high
* The coil currents hold for the extracted core, whose devices are renumbered.
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let last = length(time) - 1
let done_end = done_norm[last]
let code_end = code_value[last]
meas tran ic_end avg ic_pair from=4.9u to=4.99u
let done_level = done_end gt 0.5
let done_time_us = 1e6*vecmin(time + (done_norm le 0.5))
let ack_time_us = 1e6*vecmin(time + (v(en_ack) le 0.5*logic_high))
echo "done rises at $&done_time_us us, en_ack at $&ack_time_us us"
let code = floor(code_end + 0.5)

* largest collector-emitter voltage over the run
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
let vce_good1 = v(x1.xvg.c1) - v(x1.xvg.e1)
let vce_good8 = v(x1.xvg.c8) - v(x1.xvg.e8)
meas tran vce1_run max vce_q1 from=0 to=5u
meas tran vce2_run max vce_q2 from=0 to=5u
meas tran vcem_run max vce_qm from=0 to=5u
meas tran vce_good1_run max vce_good1 from=0 to=5u
meas tran vce_good8_run max vce_good8 from=0 to=5u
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
echo "done_level = $&done_level"
if done_level
  let ic_error = 100*(ic_end/(100*50u) - 1)
  echo "ic_error_pct = $&ic_error"
else
  echo "vcc_first: done stayed low, so no current error"
end
echo "vce_run_max_v = $&vce_run"
.endc
.end
