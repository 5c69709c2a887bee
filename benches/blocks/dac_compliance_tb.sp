* DAC output compliance at low supply
.include $ROOT/cells/dac.sp
.include $ROOT/cells/dac_bias.sp
.include $ROOT/cells/level_up.sp
.include sg13g2_stdcell.spice

* supplies, vcc at the low end
vvcc vcc 0 2.1
vsup vcc vcca 0
vddl vddl 0 {vddl}

* enable through the level shifter at 20 ns, full scale
ven en_s 0 pwl(0 0 20n 0 20.1n {vddl})
xben en_a en_s vddl 0 sg13g2_buf_1
xlu en_a en enb vddl vcc 0 level_up
xwen en 0 cparasitic c=40f
xwenb enb 0 cparasitic c=40f
xbias pbias en enb vcca 0 dac_bias
xdac out pbias 0 0 0 0 0 0 0 0 0 vcca 0 dac

* output held by a source in place of vbm, stepped 0.8, 1.0 and 1.1 V
* The steps are read from one settled transient, because the reference has
* a zero-current state that a DC sweep can land in.
vout out 0 pwl(0 0.8 400n 0.8 410n 1.0 600n 1.0 610n 1.1)

.control
set num_threads=1
option method=gear reltol=1e-4
save out pbias i(vout)

* step the output at vcc = 2.1 V, code 511
echo "dac_compliance: output at 0.8, 1.0 and 1.1 V, vcc = 2.1 V, code 511"
tran 50p 800n 0 200p
let iout = i(vout)*1e6
meas tran i080 avg iout from=340n to=390n
meas tran i080_early avg iout from=280n to=330n
meas tran i100 avg iout from=540n to=590n
meas tran i110 avg iout from=740n to=790n
let settle_080_pct = 100*(i080/i080_early - 1)
print settle_080_pct
if abs(settle_080_pct) lt 0.05
  let compliance_1v0_pct = 100*(i100/i080 - 1)
  let compliance_1v1_pct = 100*(i110/i080 - 1)
  print compliance_1v0_pct compliance_1v1_pct
else
  echo "dac_compliance: the current still moves at 0.8 V, so no compliance figures"
end
.endc
.end
