comparator decisions, delay, kickback and supply current
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/level_down.sp
.include sg13g2_stdcell.spice

* supplies
vsupply vcc 0 {vdd}
vlogic vddl 0 {vddl}
vcomparator_supply vcc vcc_comparator 0

* sense and reference inputs
* inp steps by the differential below around vsense = vcc - 0.2 V through the 40 ohm sense
* resistance, and inm is vref through its 4 kohm source. Slots start at 40 ns and last 100 ns,
* the strobe comes 60 ns into each slot, and the expected results are 0 1 0 1 1 0.
vsense_level sense_level 0 {vdd-0.2}
vsense_step sense_source sense_level pwl(
+ 0 -20m 40n -20m 41n -20m
+ 140n -20m 141n 0.5m
+ 240n 0.5m 241n -0.5m
+ 340n -0.5m 341n 0.5m
+ 440n 0.5m 441n 20m
+ 540n 20m 541n -0.5m)
rsense sense_source inp 40
vreference reference_source 0 {vdd-0.2}
rreference reference_source inm 4k

* logic-side drivers
* strobe is 5 ns wide every 100 ns from 100 ns to 700 ns, and en is high from 20 ns to 650 ns,
* so the last strobe arrives while disabled
vstrobe_in strobe_logic_in 0 pulse(0 {vddl} 100n 200p 200p 5n 100n 7)
ven_in en_logic_in 0 pwl(0 0 20n 0 20.2n {vddl} 650n {vddl} 650.2n 0)
xstrobe_buffer strobe_logic strobe_logic_in vddl 0 sg13g2_buf_1
xen_buffer en_logic en_logic_in vddl 0 sg13g2_buf_1
xstrobe_shift strobe_logic strobe strobe_n vddl vcc 0 level_up
xen_shift en_logic en en_n vddl vcc 0 level_up

* device under test
xdut inp inm strobe en out vcc_comparator 0 comparator

* output load
xout_shift out out_logic vcc vddl 0 level_down
xout_buffer out_buffered out_logic vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(out_logic) v(strobe) v(inm) v(vcc) v(vddl) i(vcomparator_supply)
tran 20p 2.6u 0 200p
let half = v(vcc)[0] / 2
let half_logic = v(vddl)[0] / 2

* decisions, read 20 ns after each strobe
meas tran out_0 find v(out) at=120n
meas tran out_1 find v(out) at=220n
meas tran out_2 find v(out) at=320n
meas tran out_3 find v(out) at=420n
meas tran out_4 find v(out) at=520n
meas tran out_5 find v(out) at=620n
meas tran out_disabled find v(out) at=750n
meas tran out_logic_1 find v(out_logic) at=220n
meas tran out_logic_2 find v(out_logic) at=320n

* strobe to out delay on each change of decision
meas tran delay_1 trig v(strobe) val=$&half td=199n rise=1 targ v(out) val=$&half td=199n rise=1
meas tran delay_2 trig v(strobe) val=$&half td=299n rise=1 targ v(out) val=$&half td=299n fall=1
meas tran delay_3 trig v(strobe) val=$&half td=399n rise=1 targ v(out) val=$&half td=399n rise=1
meas tran delay_5 trig v(strobe) val=$&half td=599n rise=1 targ v(out) val=$&half td=599n fall=1

* kickback on inm around each small-input strobe
meas tran inm_before_1 find v(inm) at=199n
meas tran inm_max_1 max v(inm) from=199n to=225n
meas tran inm_min_1 min v(inm) from=199n to=225n
meas tran inm_before_2 find v(inm) at=299n
meas tran inm_max_2 max v(inm) from=299n to=325n
meas tran inm_min_2 min v(inm) from=299n to=325n
meas tran inm_before_3 find v(inm) at=399n
meas tran inm_max_3 max v(inm) from=399n to=425n
meas tran inm_min_3 min v(inm) from=399n to=425n
meas tran inm_before_5 find v(inm) at=599n
meas tran inm_max_5 max v(inm) from=599n to=625n
meas tran inm_min_5 min v(inm) from=599n to=625n

* supply current of the comparator alone
meas tran icc_enabled avg i(vcomparator_supply) from=560n to=595n
meas tran icc_disabled avg i(vcomparator_supply) from=2.4u to=2.6u

* score decisions against 0 1 0 1 1 0
let bit_0 = out_0 gt half
let bit_1 = out_1 gt half
let bit_2 = out_2 gt half
let bit_3 = out_3 gt half
let bit_4 = out_4 gt half
let bit_5 = out_5 gt half
let decision_errors = bit_0 + (1 - bit_1) + bit_2 + (1 - bit_3) + (1 - bit_4) + bit_5
let disabled_errors = out_disabled gt 0.1
echo decisions $&bit_0 $&bit_1 $&bit_2 $&bit_3 $&bit_4 $&bit_5 against 0 1 0 1 1 0

* worst delay and kickback
let delay_max_ns = max(max(delay_1, delay_2), max(delay_3, delay_5)) * 1e9
let kick_1 = max(inm_max_1 - inm_before_1, inm_before_1 - inm_min_1)
let kick_2 = max(inm_max_2 - inm_before_2, inm_before_2 - inm_min_2)
let kick_3 = max(inm_max_3 - inm_before_3, inm_before_3 - inm_min_3)
let kick_5 = max(inm_max_5 - inm_before_5, inm_before_5 - inm_min_5)
let kickback_mv = max(max(kick_1, kick_2), max(kick_3, kick_5)) * 1e3
let icc_enabled_ua = icc_enabled * 1e6
let icc_disabled_na = icc_disabled * 1e9
let out_logic_ok = (out_logic_1 gt half_logic) * (out_logic_2 lt half_logic)

* report figures
echo decision_errors = $&decision_errors
echo disabled_errors = $&disabled_errors
echo delay_max_ns = $&delay_max_ns
echo kickback_mv = $&kickback_mv
echo icc_enabled_ua = $&icc_enabled_ua
echo icc_disabled_na = $&icc_disabled_na
echo out_logic_ok = $&out_logic_ok
quit
.endc
.end
