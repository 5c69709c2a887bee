Dewbeam calibration bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* run on the final code, of which the last 100 ns are averaged
.param final_time=400n

* supplies
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}

* bench reference, 50 uA out of iref, collapsing near ground as a real sink would
bref iref 0 i = 50u*tanh(v(iref)/0.05)

* 50 ohm ports
rp1 rfin 0 50
rp2 rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.include $ROOT/benches/search.inc

.control
* pair current on the final code
* The pair current is the emitter coil's current less the base coil's, because the extracted
* core renames the pair's devices.
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let final_start = run_time - 100e-9
meas tran ic_final avg ic_pair from=$&final_start to=$&run_time
let ic_error = 100*(ic_final/(100*50u) - 1)
let ic_pair_ma = 1000*ic_final
echo "ic_pair_ma = $&ic_pair_ma"
echo "ic_error_pct = $&ic_error"
rusage time
.endc
.end
