Dewbeam system bench, slow vcc ramp
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* vcc steps to the corner's supply at 5.2 us, after the search
.param t_step=5.2u
.param t_cal=5600n
.param vdd_other = {vdd > 2.2 ? 2.1 : 2.3}

* supplies
* vddl rises in 1 us. vcc reaches 1.84 V in 1 us and then rises at 22 mV/us, the slope of a
* 100 us ramp to 2.2 V, so that the detector lets the search start on a supply below its range.
vcc vcc 0 pwl(0 0 1u 1.84 {t_step} {1.84 + 22k*(t_step - 1u)} {t_step + 100n} {vdd}
+ {t_cal + 1200n} {vdd} {t_cal + 1300n} {vdd_other})
vddl vddl 0 pwl(0 0 1u {vddl})

* reset release, en high from the start
vrst_level rst_level 0 pwl(0 0 1505n 0 1505.1n 1)
ven_start en_start 0 dc 1

.include $ROOT/benches/system.inc
.end
