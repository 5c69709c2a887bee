vcc_good threshold, enable delay and supply current
.include $ROOT/cells/vcc_good.sp

* slow ramp of vcc to the top of its range and back, ena high throughout
vcc_ramp vcc_ramp 0 pwl(0 0 1u 0 101u 2.3 111u 2.3 211u 0)
xramp good_ramp vcc_ramp vcc_ramp 0 vcc_good

* vcc at {vdd}, ena rises at 2 us and falls at 4 us
vcc_step vcc_step 0 {vdd}
vena_step ena_step 0 pwl(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
xstep good_step ena_step vcc_step 0 vcc_good

* vcc at 1.75 V, the low end of the threshold window, ena rises at 2 us
vcc_below vcc_below 0 1.75
vena_below ena_below 0 pwl(0 0 2u 0 2.0001u 1.75)
xbelow good_below ena_below vcc_below 0 vcc_good

* about 20 fF on every output, a level_down input and its wire
xload_ramp good_ramp 0 cap_cmim w=3.6u l=3.6u
xload_step good_step 0 cap_cmim w=3.6u l=3.6u
xload_below good_below 0 cap_cmim w=3.6u l=3.6u

.option method=gear

.control
set num_threads=1
* The operating point comes from the transient op with the supplies on and no Newton, gmin or
* source-stepping attempt ahead of it. Newton from zero left NaN on the detector's nodes in
* most runs at ss_cold and ff_cold, and the stepping methods that followed then failed too
* (doc/failures.md, Simulation).
option noopiter gminsteps=0 srcsteps=0
optran 0 0 0 5n 1u 0

* Two transients of the same circuit and the same mismatch draw: the enable steps with 2 ns
* steps at most, then the slow ramp with 20 ns steps at most, where vcc moves 0.5 mV a step.
save v(vcc_ramp) v(good_ramp) v(vcc_step) v(good_step) v(good_below) i(vcc_step)
+ v(xramp.c1) v(xramp.e1) v(xramp.c8) v(xramp.e8)
+ v(xstep.c1) v(xstep.e1) v(xstep.c8) v(xstep.e8)
+ v(xbelow.c1) v(xbelow.e1) v(xbelow.c8) v(xbelow.e8)
echo "vcc_good: enable steps"
tran 1n 10u 0 2n

* enable delay at {vdd}
let vcc_level = v(vcc_step)[0]
let half = vcc_level / 2
meas tran rise_time when v(good_step)=$&half rise=1 from=2u to=4u
meas tran fall_time when v(good_step)=$&half fall=1 from=4u to=6u
let vcc_good_delay_ns = (rise_time - 2u) * 1e9
let vcc_good_fall_ns = (fall_time - 4u) * 1e9

* supply current, enabled and in power-down
meas tran off_current avg i(vcc_step) from=1.5u to=1.99u
meas tran on_current avg i(vcc_step) from=3.5u to=3.99u
let vcc_good_off_na = -off_current * 1e9
let vcc_good_on_ua = -on_current * 1e6

* good with vcc below the window, over the 8 us after ena rises
meas tran below_max_step max v(good_below) from=2u to=10u

* largest HBT collector-emitter voltage of the step and below instances
let vce_q1_step = v(xstep.c1) - v(xstep.e1)
let vce_q8_step = v(xstep.c8) - v(xstep.e8)
let vce_q1_below = v(xbelow.c1) - v(xbelow.e1)
let vce_q8_below = v(xbelow.c8) - v(xbelow.e8)
let vce_step = max(vecmax(vce_q1_step), vecmax(vce_q8_step))
let vce_below_step = max(vecmax(vce_q1_below), vecmax(vce_q8_below))

* report the figures of this run; the below and collector-emitter figures take the ramp run
* as well, so they go on in the const plot
echo vcc_good_delay_ns = $&vcc_good_delay_ns
echo vcc_good_fall_ns = $&vcc_good_fall_ns
echo vcc_good_on_ua = $&vcc_good_on_ua
echo vcc_good_off_na = $&vcc_good_off_na
setplot const
let kept_below = tran1.below_max_step
let kept_vce = max(tran1.vce_step, tran1.vce_below_step)

echo "vcc_good: ramping vcc to 2.3 V and back"
tran 10n 211u 0 20n

* threshold, where good crosses half of vcc
* The search starts at 0.1 V of vcc, below which no device conducts and both sides are zero.
let good_margin = v(good_ramp) - 0.5*v(vcc_ramp)
meas tran on_time when good_margin=0 rise=1 from=5.35u to=111u
meas tran off_time when good_margin=0 fall=1 from=101u to=211u
meas tran vcc_good_on_v find v(vcc_ramp) at=on_time
meas tran vcc_good_off_v find v(vcc_ramp) at=off_time

* good with vcc below the window, over the whole ramp run as well
meas tran below_max_ramp max v(good_below) from=2u to=211u
let vcc_good_below_max_v = max(below_max_ramp, const.kept_below)

* largest HBT collector-emitter voltage over both runs
let vce_q1_ramp = v(xramp.c1) - v(xramp.e1)
let vce_q8_ramp = v(xramp.c8) - v(xramp.e8)
let vce_ramp = max(vecmax(vce_q1_ramp), vecmax(vce_q8_ramp))
let vcc_good_vce_max_v = max(vce_ramp, const.kept_vce)

* report figures
echo vcc_good_on_v = $&vcc_good_on_v
echo vcc_good_off_v = $&vcc_good_off_v
echo vcc_good_below_max_v = $&vcc_good_below_max_v
echo vcc_good_vce_max_v = $&vcc_good_vce_max_v
quit
.endc
.end
