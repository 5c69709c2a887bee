* DAC and reference, static figures
.include $ROOT/cells/dac.sp
.include $ROOT/cells/dac_bias.sp
.include $ROOT/cells/level_up.sp
.include sg13g2_stdcell.spice

* supplies, stepped to 2.1 V and 2.3 V at the end
vvcc vcc 0 pwl(0 {vdd} 1370n {vdd} 1380n 2.1 1670n 2.1 1680n 2.3)
vsup vcc vcca 0
vddl vddl 0 {vddl}

* enable once through the level shifter, then hold each code for 150 ns
* Every figure is read from a settled transient, because the operating point
* of the self-biased reference with the HBT load can converge to a wrong
* state without an error.
ven en_s 0 pwl(0 0 20n 0 20.1n {vddl})
xben en_a en_s vddl 0 sg13g2_buf_1
xlu en_a en enb vddl vcc 0 level_up
xwen en 0 cparasitic c=40f
xwenb enb 0 cparasitic c=40f
vin0 c0 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 770n 0 770.2n {vdd} 920n {vdd} 920.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin1 c1 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 920n 0 920.2n {vdd} 1070n {vdd} 1070.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin2 c2 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin3 c3 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin4 c4 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin5 c5 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin6 c6 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1220n 0 1220.2n {vdd} 1370n {vdd} 1370.2n 0)
vin7 c7 0 pwl(0 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0 1070n 0 1070.2n {vdd} 1370n {vdd} 1370.2n 0)
vin8 c8 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 1220n 0 1220.2n {vdd})
xd0 c0 nb0 vcc 0 drive
xd1 c1 nb1 vcc 0 drive
xd2 c2 nb2 vcc 0 drive
xd3 c3 nb3 vcc 0 drive
xd4 c4 nb4 vcc 0 drive
xd5 c5 nb5 vcc 0 drive
xd6 c6 nb6 vcc 0 drive
xd7 c7 nb7 vcc 0 drive
xd8 c8 nb8 vcc 0 drive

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

* step through the codes and the supply
echo "stepping codes 256 255 0 1 2 128 511, then vcc 2.1 V and 2.3 V at code 256"
tran 0.5n 1970n 0 1n
let idac = i(vidac)*1e6
let ibias = (i(vsup) - i(vidac))*1e6
meas tran dac_ua_code256 avg idac from=430n to=460n
meas tran dac_ua_code255 avg idac from=580n to=610n
meas tran dac_ua_code0 avg idac from=730n to=760n
meas tran dac_ua_code1 avg idac from=880n to=910n
meas tran dac_ua_code2 avg idac from=1030n to=1060n
meas tran dac_ua_code128 avg idac from=1180n to=1210n
meas tran dac_ua_code511 avg idac from=1330n to=1360n
meas tran vbm_v_code256 avg v(vbm) from=430n to=460n
meas tran vbm_v_code511 avg v(vbm) from=1330n to=1360n
meas tran bias_ua avg ibias from=430n to=460n
meas tran dac_ua_256_vcc2p1 avg idac from=1630n to=1660n
meas tran dac_ua_256_vcc2p3 avg idac from=1930n to=1960n

* derive the step and supply figures
let lsb_ua = dac_ua_code511/511
let dnl_255_256_lsb = (dac_ua_code256 - dac_ua_code255)/lsb_ua - 1
let supply_change_pct = 100*(dac_ua_256_vcc2p3/dac_ua_256_vcc2p1 - 1)
print lsb_ua dnl_255_256_lsb supply_change_pct

* repeat the wake-up at each temperature, code 256
echo "code 256 at -40, 27 and 85 C"
option temp=-40
tran 0.5n 470n 0 1n
let idac = i(vidac)*1e6
meas tran dac_ua_256_tm40 avg idac from=430n to=460n
option temp=27
tran 0.5n 470n 0 1n
let idac = i(vidac)*1e6
meas tran dac_ua_256_t27 avg idac from=430n to=460n
option temp=85
tran 0.5n 470n 0 1n
let idac = i(vidac)*1e6
meas tran dac_ua_256_t85 avg idac from=430n to=460n
.endc
.end
