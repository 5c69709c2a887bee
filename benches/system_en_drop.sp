Dewbeam system bench, short en drop
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* search started again and done by 4.6 us
.param t_cal=4600n

* wake 3 moves vcc to the other end of its range
.param vdd_other = {vdd > 2.2 ? 2.1 : 2.3}

* supplies, ramped from zero
vcc vcc 0 pwl(0 0 1u {vdd} {t_cal + 1200n} {vdd} {t_cal + 1300n} {vdd_other})
vddl vddl 0 pwl(0 0 1u {vddl})

* reset release, then en high with an 8 ns drop
* At tt the strobe of bit 7 rises at 2070 ns and is read on the edge at 2110 ns, so the drop
* falls between two clock edges while the comparator holds its result.
vrst_level rst_level 0 pwl(0 0 1505n 0 1505.1n 1)
ven_start en_start 0 pwl(0 0 1200n 0 1200.1n 1 2095n 1 2095.1n 0 2103n 0 2103.1n 1)

.include $ROOT/benches/system.inc
.end
