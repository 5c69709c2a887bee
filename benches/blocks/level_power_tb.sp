level_up outputs across supply order
.include $ROOT/cells/level_up.sp
.include sg13g2_stdcell.spice

* vcc ramps in 1 us and in 5 us while vddl stays at 0
vcc_fast vcc_fast 0 pwl(0 0 100n 0 1.1u {vdd})
vcc_slow vcc_slow 0 pwl(0 0 100n 0 5.1u {vdd})
vddl_absent vddl_absent 0 0
vinput_absent input_absent 0 0
xdriver_fast in_fast input_absent vddl_absent 0 sg13g2_buf_1
xdriver_slow in_slow input_absent vddl_absent 0 sg13g2_buf_1
xshift_fast in_fast out_fast outb_fast vddl_absent vcc_fast 0 level_up
xshift_slow in_slow out_slow outb_slow vddl_absent vcc_slow 0 level_up

* vddl rises 2 us after vcc is up, then in goes high at 6 us and low at 8 us
vcc_late vcc_late 0 pwl(0 0 100n 0 1.1u {vdd})
vddl_late vddl_late 0 pwl(0 0 3.1u 0 3.6u {vddl})
vinput_late input_late 0 pwl(0 0 6u 0 6.0002u {vddl} 8u {vddl} 8.0002u 0)
xdriver_late in_late input_late vddl_late 0 sg13g2_buf_1
xshift_late in_late out_late outb_late vddl_late vcc_late 0 level_up

* vddl falls away at 3 us while in is high
vcc_lost vcc_lost 0 {vdd}
vddl_lost vddl_lost 0 pwl(0 {vddl} 3u {vddl} 3.5u 0)
xdriver_lost in_lost vddl_lost vddl_lost 0 sg13g2_buf_1
xshift_lost in_lost out_lost outb_lost vddl_lost vcc_lost 0 level_up

* about 50 fF on every output
xload_out_fast out_fast 0 cap_cmim w=5.8u l=5.8u
xload_outb_fast outb_fast 0 cap_cmim w=5.8u l=5.8u
xload_out_slow out_slow 0 cap_cmim w=5.8u l=5.8u
xload_outb_slow outb_slow 0 cap_cmim w=5.8u l=5.8u
xload_out_late out_late 0 cap_cmim w=5.8u l=5.8u
xload_outb_late outb_late 0 cap_cmim w=5.8u l=5.8u
xload_out_lost out_lost 0 cap_cmim w=5.8u l=5.8u
xload_outb_lost outb_lost 0 cap_cmim w=5.8u l=5.8u

* ramp both supplies together over 1 us and over 20 us, in held low
vcc_together vcc_together 0 pwl(0 0 100n 0 1.1u {vdd})
vddl_together vddl_together 0 pwl(0 0 100n 0 1.1u {vddl})
xdriver_together in_together 0 vddl_together 0 sg13g2_buf_1
xshift_together in_together out_together outb_together vddl_together vcc_together 0 level_up
vcc_together_slow vcc_together_slow 0 pwl(0 0 100n 0 20.1u {vdd})
vddl_together_slow vddl_together_slow 0 pwl(0 0 100n 0 20.1u {vddl})
xdriver_together_slow in_together_slow 0 vddl_together_slow 0 sg13g2_buf_1
xshift_together_slow in_together_slow out_together_slow outb_together_slow vddl_together_slow vcc_together_slow 0 level_up

* ramp one supply over 1 us, then the other, in held low
vcc_first vcc_first 0 pwl(0 0 100n 0 1.1u {vdd})
vddl_second vddl_second 0 pwl(0 0 1.1u 0 2.1u {vddl})
xdriver_vcc_first in_vcc_first 0 vddl_second 0 sg13g2_buf_1
xshift_vcc_first in_vcc_first out_vcc_first outb_vcc_first vddl_second vcc_first 0 level_up
vddl_first vddl_first 0 pwl(0 0 100n 0 1.1u {vddl})
vcc_second vcc_second 0 pwl(0 0 1.1u 0 2.1u {vdd})
xdriver_vddl_first in_vddl_first 0 vddl_first 0 sg13g2_buf_1
xshift_vddl_first in_vddl_first out_vddl_first outb_vddl_first vddl_first vcc_second 0 level_up

* ramp both together over 1 us with out unloaded, as on the code shifters, and with part of its
* load on vcc, as the PMOS gates on ena are
vcc_open vcc_open 0 pwl(0 0 100n 0 1.1u {vdd})
vddl_open vddl_open 0 pwl(0 0 100n 0 1.1u {vddl})
xdriver_open in_open 0 vddl_open 0 sg13g2_buf_1
xshift_open in_open out_open outb_open vddl_open vcc_open 0 level_up
xload_outb_open outb_open 0 cap_cmim w=5.8u l=5.8u
vcc_coupled vcc_coupled 0 pwl(0 0 100n 0 1.1u {vdd})
vddl_coupled vddl_coupled 0 pwl(0 0 100n 0 1.1u {vddl})
xdriver_coupled in_coupled 0 vddl_coupled 0 sg13g2_buf_1
xshift_coupled in_coupled out_coupled outb_coupled vddl_coupled vcc_coupled 0 level_up
xload_out_coupled out_coupled 0 cap_cmim w=4.5u l=4.5u
xload_out_coupled_vcc out_coupled vcc_coupled cap_cmim w=3.6u l=3.6u
xload_outb_coupled outb_coupled 0 cap_cmim w=5.8u l=5.8u

* load every ramp output with about 50 fF
xload_out_together out_together 0 cap_cmim w=5.8u l=5.8u
xload_outb_together outb_together 0 cap_cmim w=5.8u l=5.8u
xload_out_together_slow out_together_slow 0 cap_cmim w=5.8u l=5.8u
xload_outb_together_slow outb_together_slow 0 cap_cmim w=5.8u l=5.8u
xload_out_vcc_first out_vcc_first 0 cap_cmim w=5.8u l=5.8u
xload_outb_vcc_first outb_vcc_first 0 cap_cmim w=5.8u l=5.8u
xload_out_vddl_first out_vddl_first 0 cap_cmim w=5.8u l=5.8u
xload_outb_vddl_first outb_vddl_first 0 cap_cmim w=5.8u l=5.8u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out_fast) v(outb_fast) v(out_slow) v(outb_slow) v(out_late) v(outb_late) v(out_lost) v(outb_lost) v(vcc_lost)
save v(out_together) v(outb_together) v(vcc_together) v(out_together_slow) v(outb_together_slow) v(vcc_together_slow)
save v(out_vcc_first) v(outb_vcc_first) v(vcc_first) v(out_vddl_first) v(outb_vddl_first) v(vcc_second)
save v(out_open) v(outb_open) v(vcc_open) v(out_coupled) v(outb_coupled) v(vcc_coupled)
tran 1n 22.1u 0 5n
let vcc_level = v(vcc_lost)[0]
let half = vcc_level / 2

* out must stay low and outb end high wherever vddl is absent
meas tran out_fast_max max v(out_fast) from=0 to=12u
meas tran out_slow_max max v(out_slow) from=0 to=12u
meas tran out_late_max max v(out_late) from=0 to=5.9u
meas tran outb_fast_end find v(outb_fast) at=12u
meas tran outb_slow_end find v(outb_slow) at=12u
meas tran outb_late_before find v(outb_late) at=5.9u

* late vddl: in must still be followed
meas tran out_late_high find v(out_late) at=7.5u
meas tran out_late_low find v(out_late) at=9.5u

* lost vddl: out must fall back low
meas tran out_lost_before find v(out_lost) at=2.9u
meas tran out_lost_end find v(out_lost) at=12u
meas tran outb_lost_end find v(outb_lost) at=12u
meas tran out_lost_fall when v(out_lost)=$&half fall=1

* report figures
let out_absent_max_v = max(max(out_fast_max, out_slow_max), out_late_max)
let outb_absent_min_v = min(min(outb_fast_end, outb_slow_end), outb_late_before)
let low = 0.1 * vcc_level
let high = 0.9 * vcc_level
let power_errors = (out_absent_max_v gt low) + (outb_absent_min_v lt high) + (out_late_high lt high) + (out_late_low gt low) + (out_lost_before lt high) + (out_lost_end gt low) + (outb_lost_end lt high)
let out_lost_fall_us = (out_lost_fall - 3u) * 1e6
echo power_errors = $&power_errors
echo out_absent_max_v = $&out_absent_max_v
echo outb_absent_min_v = $&outb_absent_min_v
echo out_lost_fall_us = $&out_lost_fall_us

* find the ramp excursions over every time point
* These come from whole vectors rather than .meas, which keeps an old value when it fails. A run
* that stops short of its end prints no figure, so the row fails.
let ramp_out_max = max(vecmax(v(out_together)), vecmax(v(out_together_slow)))
let ramp_out_max = max(ramp_out_max, max(vecmax(v(out_vcc_first)), vecmax(v(out_vddl_first))))
let ramp_out_max = max(ramp_out_max, max(vecmax(v(out_open)), vecmax(v(out_coupled))))
let ramp_outb_drop = max(vecmax(v(vcc_together) - v(outb_together)), vecmax(v(vcc_together_slow) - v(outb_together_slow)))
let ramp_outb_drop = max(ramp_outb_drop, max(vecmax(v(vcc_first) - v(outb_vcc_first)), vecmax(v(vcc_second) - v(outb_vddl_first))))
let ramp_outb_drop = max(ramp_outb_drop, max(vecmax(v(vcc_open) - v(outb_open)), vecmax(v(vcc_coupled) - v(outb_coupled))))
let ramp_excursion_max_v = max(ramp_out_max, ramp_outb_drop)
let run_end = time[length(time) - 1]
if run_end ge 22.1u - 1n
  echo ramp_out_max_v = $&ramp_out_max
  echo ramp_outb_drop_max_v = $&ramp_outb_drop
  echo ramp_excursion_max_v = $&ramp_excursion_max_v
else
  echo ramp cases stopped at $&run_end s
end
quit
.endc
.end
