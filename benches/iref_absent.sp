Dewbeam calibration with iref absent
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* supplies, ramped from zero
vcc vcc 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

* iref pin left open, so the reference draws nothing
iabsent iref 0 0

* bench levels: en, then reset release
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
save v(vcc) v(vddl) v(rst_n) v(done) v(err) v(en)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(x1.xcore.mid) v(x1.e1) v(x1.c2) v(x1.vbm) v(x1.xcore.ema)
echo "iref_absent: calibrating with iref open"
tran 100p 3.4u 0 1n
rusage time

* logic levels at the end and over the search
let logic_high = v(vddl)[length(v(vddl)) - 1]
let done_norm = v(done)/logic_high
let err_norm = v(err)/logic_high
let code_value = (256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+ + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/logic_high
meas tran done_high max done_norm from=1505n to=3.4u
let last = length(time) - 1
let err_end = err_norm[last]
let code_end = code_value[last]
let err_level = err_end gt 0.5
let done_level = done_high gt 0.5
let code = floor(code_end + 0.5)

* largest collector-emitter voltage over the run
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
meas tran vce1_run max vce_q1 from=0 to=3.4u
meas tran vce2_run max vce_q2 from=0 to=3.4u
meas tran vcem_run max vce_qm from=0 to=3.4u
let vce_run = vce1_run
if vce2_run gt vce_run
  let vce_run = vce2_run
end
if vcem_run gt vce_run
  let vce_run = vcem_run
end
echo "code = $&code"
echo "err_level = $&err_level"
echo "done_level = $&done_level"
echo "vce_run_max_v = $&vce_run"
.endc
.end
