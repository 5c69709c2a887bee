Dewbeam system bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* search done by 3.4 us
.param t_cal=3400n

* wake 3 moves vcc to the other end of its range
.param vdd_other = {vdd > 2.2 ? 2.1 : 2.3}

* supplies, ramped from zero
vcc vcc 0 pwl(0 0 1u {vdd} {t_cal + 1200n} {vdd} {t_cal + 1300n} {vdd_other})
vddl vddl 0 pwl(0 0 1u {vddl})

* reset release and first enable
vrst_level rst_level 0 pwl(0 0 1505n 0 1505.1n 1)
ven_start en_start 0 pwl(0 0 1200n 0 1200.1n 1)

.include $ROOT/benches/system.inc
.end
