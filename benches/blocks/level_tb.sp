level shifter delay and static current
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/level_down.sp
.include sg13g2_stdcell.spice

* supplies, with a sense source on each shifter
vsupply vcc 0 {vdd}
vlogic vddl 0 {vddl}
vup_vcc vcc vcc_up 0
vup_vddl vddl vddl_up 0
vdown_vddl vddl vddl_down 0

* input from a standard cell at vddl
* in rises at 10 ns and falls at 210 ns, leaving each state 200 ns to settle before its current is read
vin_source logic_source 0 pulse(0 {vddl} 10n 200p 200p 200n 400n 1)
xdriver logic_in logic_source vddl 0 sg13g2_buf_1

* up shifter loaded with about 50 fF of MIM and the down shifter
xup logic_in shifted shifted_n vddl_up vcc_up 0 level_up
xload_shifted shifted 0 cap_cmim w=5.8u l=5.8u
xload_shifted_n shifted_n 0 cap_cmim w=5.8u l=5.8u

* down shifter back to vddl, loaded with a standard-cell input
xdown shifted returned vcc vddl_down 0 level_down
xreceiver returned_buffered returned vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(logic_in) v(shifted) v(shifted_n) v(returned) v(vcc) v(vddl) i(vup_vcc) i(vup_vddl) i(vdown_vddl)
tran 10p 420n 0 100p
let half = v(vcc)[0] / 2
let half_logic = v(vddl)[0] / 2

* level_up delays, both outputs, both edges
meas tran up_rise trig v(logic_in) val=$&half_logic rise=1 targ v(shifted) val=$&half rise=1
meas tran up_fall trig v(logic_in) val=$&half_logic fall=1 targ v(shifted) val=$&half fall=1
meas tran up_n_fall trig v(logic_in) val=$&half_logic rise=1 targ v(shifted_n) val=$&half fall=1
meas tran up_n_rise trig v(logic_in) val=$&half_logic fall=1 targ v(shifted_n) val=$&half rise=1

* level_down delays
meas tran down_rise trig v(shifted) val=$&half rise=1 targ v(returned) val=$&half_logic rise=1
meas tran down_fall trig v(shifted) val=$&half fall=1 targ v(returned) val=$&half_logic fall=1

* static currents, in high and in low
meas tran up_vcc_high avg i(vup_vcc) from=150n to=200n
meas tran up_vcc_low avg i(vup_vcc) from=350n to=400n
meas tran up_vddl_high avg i(vup_vddl) from=150n to=200n
meas tran up_vddl_low avg i(vup_vddl) from=350n to=400n
meas tran down_vddl_high avg i(vdown_vddl) from=150n to=200n
meas tran down_vddl_low avg i(vdown_vddl) from=350n to=400n

* levels in each state
meas tran shifted_high find v(shifted) at=200n
meas tran shifted_n_low find v(shifted_n) at=200n
meas tran shifted_low find v(shifted) at=400n
meas tran shifted_n_high find v(shifted_n) at=400n
meas tran returned_high find v(returned) at=200n
meas tran returned_low find v(returned) at=400n

* report figures
let up_delay_max_ns = max(max(up_rise, up_fall), max(up_n_rise, up_n_fall)) * 1e9
let down_delay_max_ns = max(down_rise, down_fall) * 1e9
let up_static_max_na = max(max(abs(up_vcc_high), abs(up_vcc_low)), max(abs(up_vddl_high), abs(up_vddl_low))) * 1e9
let down_static_max_na = max(abs(down_vddl_high), abs(down_vddl_low)) * 1e9
let level_errors = (shifted_high lt 0.95 * v(vcc)[0]) + (shifted_n_low gt 0.05 * v(vcc)[0]) + (shifted_low gt 0.05 * v(vcc)[0]) + (shifted_n_high lt 0.95 * v(vcc)[0]) + (returned_high lt 0.95 * v(vddl)[0]) + (returned_low gt 0.05 * v(vddl)[0])
echo level_errors = $&level_errors
echo up_delay_max_ns = $&up_delay_max_ns
echo down_delay_max_ns = $&down_delay_max_ns
echo up_static_max_na = $&up_static_max_na
echo down_static_max_na = $&down_static_max_na
quit
.endc
.end
