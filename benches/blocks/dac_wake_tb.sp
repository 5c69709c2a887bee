* DAC and reference, wake-up and code step
.include $ROOT/cells/dac.sp
.include $ROOT/cells/dac_bias.sp
.include $ROOT/cells/level_up.sp
.include sg13g2_stdcell.spice

* supplies
vvcc vcc 0 {vdd}
vsup vcc vcca 0
vddl vddl 0 {vddl}

* enable twice through the level shifter, code 256 steps to 255 and back in between
ven en_s 0 pwl(0 0 20n 0 20.1n {vddl} 800n {vddl} 800.1n 0 1000n 0 1000.1n {vddl})
vlow clo 0 pwl(0 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0)
vhigh chi 0 pwl(0 {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd})
xben en_a en_s vddl 0 sg13g2_buf_1
xlu en_a en enb vddl vcc 0 level_up
xwen en 0 cparasitic c=40f
xwenb enb 0 cparasitic c=40f
xd0 clo nb0 vcc 0 drive
xd1 clo nb1 vcc 0 drive
xd2 clo nb2 vcc 0 drive
xd3 clo nb3 vcc 0 drive
xd4 clo nb4 vcc 0 drive
xd5 clo nb5 vcc 0 drive
xd6 clo nb6 vcc 0 drive
xd7 clo nb7 vcc 0 drive
xd8 chi nb8 vcc 0 drive

* blocks under test
xbias pbias en enb vcca 0 dac_bias
xdac out pbias nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vcca 0 dac
vidac out vbm 0

* replica load and code drivers
.include $ROOT/benches/dac_load.inc

.control
set num_threads=1
option method=gear reltol=1e-4
save vbm pbias i(vidac) i(vsup)

* run both wake-ups and the code step
echo "running enable, code step and second enable"
tran 20p 1400n 0 50p
let idac = i(vidac)*1e6
let isup = i(vsup)*1e9

* power-down current before each enable
meas tran pd_first find isup at=15n
meas tran pd_second find isup at=990n
print pd_first pd_second

* first wake-up
meas tran ifinal avg idac from=350n to=390n
meas tran pfinal avg v(pbias) from=350n to=390n
let ierr = abs(idac/ifinal - 1)
let perr = abs(v(pbias)/pfinal - 1)
meas tran tp_first when perr=0.01 cross=last from=20n to=390n
meas tran ti_first when ierr=0.01 cross=last from=20n to=390n
meas tran ti2_first when ierr=0.02 cross=last from=20n to=390n
meas tran ti5_first when ierr=0.05 cross=last from=20n to=390n
meas tran ipeak_first max idac from=20n to=390n
let wake_pbias_ns = (tp_first - 20n)*1e9
let wake_i_ns = (ti_first - 20n)*1e9
let wake_i2_ns = (ti2_first - 20n)*1e9
let wake_i5_ns = (ti5_first - 20n)*1e9
let wake_peak_pct = 100*(ipeak_first/ifinal - 1)
print ifinal pfinal wake_pbias_ns wake_i_ns wake_i2_ns wake_i5_ns wake_peak_pct

* code step 256 to 255 and back
meas tran i255 avg idac from=550n to=590n
meas tran ipeak max idac from=395n to=450n
let estep = abs(idac/i255 - 1)
meas tran tstep when estep=0.01 cross=last from=400n to=590n
let step_peak_ua = ipeak - i255
let step_settle_ns = (tstep - 400n)*1e9
let dnl_step_lsb = (ifinal - i255)/(ifinal/256) - 1
print i255 step_peak_ua step_settle_ns dnl_step_lsb

* second wake-up against the same final value
meas tran isecond avg idac from=1350n to=1390n
let ierr2 = abs(idac/isecond - 1)
meas tran ti_second when ierr2=0.01 cross=last from=1000n to=1390n
let wake2_i_ns = (ti_second - 1000n)*1e9
let repeat_pct = 100*(isecond/ifinal - 1)
print isecond wake2_i_ns repeat_pct
.endc
.end
