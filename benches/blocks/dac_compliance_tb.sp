* DAC output compliance at low supply
.include $ROOT/cells/dac.sp
.include $ROOT/cells/dac_bias.sp

* supplies at the low end
vvcc vcc 0 2.1
vsup vcc vcca 0

* enabled at full scale
ven en 0 2.1
venb enb 0 0
xbias pbias en enb vcca 0 dac_bias
xdac out pbias 0 0 0 0 0 0 0 0 0 vcca 0 dac

* output held by a source in place of vbm
vout out 0 0.8

.control
set num_threads=1
option method=gear reltol=1e-4
echo "sweeping the output at vcc = 2.1 V, code 511"
dc vout 0.6 1.2 0.05
let iout = i(vout)*1e6
meas dc i080 find iout at=0.8
meas dc i100 find iout at=1.0
meas dc i110 find iout at=1.1
let compliance_1v0_pct = 100*(i100/i080 - 1)
let compliance_1v1_pct = 100*(i110/i080 - 1)
print i080 i100 i110 compliance_1v0_pct compliance_1v1_pct
.endc
.end
