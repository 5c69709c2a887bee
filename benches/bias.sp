Dewbeam DAC reference bench
.include $ROOT/cells/dac_bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/cascode_bias.sp
.include sg13g2_stdcell.spice

.options method=gear

* supply ramp and enable level, changed between runs
.param ramp=20u start=1 enable0=0

* supplies
* The dc values serve the loop-gain run, and the ramps serve the transients.
vvcc vcc 0 dc {vdd} pwl(0 {start*vdd} {ramp} {vdd})
vddl vddl 0 dc {vddl}

* enable through a kit buffer and the level shifter, as at the top level
ven en_s 0 dc {vddl} pwl(0 {enable0*vddl} 100n {enable0*vddl} 100.1n {vddl})
xben en_a en_s vddl 0 sg13g2_buf_1
xlu en_a ena enb vddl vcc 0 level_up
xwen ena 0 cparasitic c=40f
xwenb enb 0 cparasitic c=40f
xcb vb2 enb vcc 0 cascode_bias

* hold code 256
vb8 nb8 0 0
vb7 nb7 vcc 0
vb6 nb6 vcc 0
vb5 nb5 vcc 0
vb4 nb4 vcc 0
vb3 nb3 vcc 0
vb2 nb2 vcc 0
vb1 nb1 vcc 0
vb0 nb0 vcc 0

* reference and DAC
xdb pbias ena enb vcc 0 dac_bias
xdac out pbias nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vcc 0 dac
vidac out vbm 0
xwpb pbias 0 cparasitic c=30f

* replica load
.include $ROOT/benches/dac_load.inc

.control
set num_threads=1
save vcc pbias ena enb en_s i(vidac) @n.xdb.xd.nsg13_hv_pmos[ids]

* wake from power-down with vcc up, edge at 100 ns
echo "bias: wake-up, en edge at 100 ns"
tran 10p 1.2u 0 100p
let idac = i(vidac)*1e6
let edge_s = 100.05e-9
meas tran dac_wake_ua avg idac from=1.05u to=1.1u
meas tran dac_late_ua avg idac from=1.15u to=1.2u
meas tran pbias_wake_v avg v(pbias) from=1.15u to=1.2u
let follower = @n.xdb.xd.nsg13_hv_pmos[ids]*1e6
meas tran follower_wake_ua avg follower from=1.15u to=1.2u
let drift_pct = 100*(dac_late_ua/dac_wake_ua - 1)
let werr = abs(idac/dac_late_ua - 1)
meas tran settle_at when werr=0.02 cross=last from=100n to=1.2u
meas tran dac_peak_ua max idac from=100n to=1.2u
let wake_settle_ns = (settle_at - edge_s)*1e9
let wake_peak_pct = 100*(dac_peak_ua/dac_late_ua - 1)
print drift_pct
if abs(drift_pct) lt 0.1
  if dac_late_ua gt 100
    print wake_settle_ns wake_peak_pct
  else
    echo "bias: the reference stayed in its zero-current state, so no wake figures"
  end
else
  echo "bias: the DAC current still moves 1 us after the edge, so no wake figures"
end
set wake_ua = "$&dac_wake_ua"
set wake_follower = "$&follower_wake_ua"

* ramp vcc slowly with en high
echo "bias: vcc ramped over 20 us with en high"
alterparam start=0
alterparam enable0=1
reset
tran 1n 24u 0 20n
let iramp = i(vidac)*1e6
meas tran dac_ramp_ua avg iramp from=23u to=23.5u
meas tran dac_ramp_end_ua avg iramp from=23.5u to=24u
let ramp_drift_pct = 100*(dac_ramp_end_ua/dac_ramp_ua - 1)
let startup_error_pct = 100*(dac_ramp_end_ua/$wake_ua - 1)
print ramp_drift_pct
if abs(ramp_drift_pct) lt 0.1
  print startup_error_pct
else
  echo "bias: the DAC current still moves after the ramp, so no start-up figure"
end

* find the loop-gain operating point by a ramp, and check it against the settled wake
* The ac analysis finds its own operating point, so the check reads the follower current that
* the ac run itself used. A separate op before it left the ac run in the zero-current state.
echo "bias: loop gain, injected at the sense gates"
alterparam start=1
reset
option gminsteps=2 srcsteps=0
optran 1 0 0 10n 1u 500n
alter @v.xdb.vloop[acmag]=1
ac dec 40 10k 10g
let op_follower_ua = @n.xdb.xd.nsg13_hv_pmos[ids]*1e6
let op_follower_pct = 100*(op_follower_ua/$wake_follower - 1)
print op_follower_ua op_follower_pct
let loop = -v(pbias)/v(xdb.sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db
if abs(op_follower_pct) lt 0.5
  if dc_gain_db gt 20
    meas ac unity_hz when loop_db=0 fall=1
    meas ac loop_phase find loop_deg at=unity_hz
    let phase_margin_deg = 180 + loop_phase
    let unity_mhz = unity_hz/1e6
    print phase_margin_deg unity_mhz
  else
    echo "bias: no loop gain at the operating point, so no phase margin"
  end
else
  echo "bias: the loop-gain operating point is not the settled one, so no phase margin"
end
.endc
.end
