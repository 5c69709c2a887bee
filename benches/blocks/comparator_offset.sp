comparator input offset over mismatch seeds
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/level_down.sp
.include sg13g2_stdcell.spice

* This deck needs the thick-oxide mismatch library in place of the plain one (mos_tt_mismatch
* for mos_tt in the header's cornerMOShv.lib line). A second .lib line cannot override the first,
* because ngspice ignores a redefined subcircuit, so the header itself must be edited. The probe
* pair below fails the run when every device is still identical.
xprobe_a probe_drain probe_gate probe_a 0 sg13_hv_nmos w=1u l=1u ng=1
xprobe_b probe_drain probe_gate probe_b 0 sg13_hv_nmos w=1u l=1u ng=1
vprobe_drain probe_drain 0 1
vprobe_gate probe_gate 0 0.9
vprobe_a probe_a 0 0
vprobe_b probe_b 0 0

* supplies
vsupply vcc 0 {vdd}
vlogic vddl 0 {vddl}

* inputs through their source resistances, inp = vref + vdiff
vsense_level sense_level 0 {vdd-0.2}
vdiff sense_source sense_level 0
rsense sense_source inp 40
vreference reference_source 0 {vdd-0.2}
rreference reference_source inm 4k

* en held high, one 5 ns strobe at 2 ns
ven_in en_logic_in 0 {vddl}
vstrobe_in strobe_logic_in 0 pulse(0 {vddl} 2n 200p 200p 5n 100n 1)
xstrobe_buffer strobe_logic strobe_logic_in vddl 0 sg13g2_buf_1
xen_buffer en_logic en_logic_in vddl 0 sg13g2_buf_1
xstrobe_shift strobe_logic strobe strobe_n vddl vcc 0 level_up
xen_shift en_logic en en_n vddl vcc 0 level_up

* device under test and its load
xdut inp inm strobe en out vcc 0 comparator
xout_shift out out_logic vcc vddl 0 level_down
xout_buffer out_buffered out_logic vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(vcc)
let offsets = vector(16) * 0
let sample = 0

* bisect the switching point of each seed between -4 mV and +4 mV
foreach seed 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  setseed $seed
  mc_source
  op
  let probe_split = abs(i(vprobe_a) - i(vprobe_b)) / abs(i(vprobe_a))
  if probe_split lt 1e-6
    echo mismatch_active = 0
    quit 1
  end
  set low = -4m
  set high = 4m
  repeat 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vdiff dc = $middle
    tran 20p 12n 0 100p
    meas tran decision find v(out) at=11n
    let high_decision = decision gt v(vcc)[0] / 2
    if high_decision
      set high = $middle
    else
      set low = $middle
    end
  end
  setplot const
  destroy all
  let offset_mv = ($low + $high) / 2 * 1e3
  let offsets[sample] = offset_mv
  let sample = sample + 1
  echo seed $seed offset_mv = $&offset_mv
end

* report figures
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv) ^ 2) * 16 / 15)
let offset_worst_mv = vecmax(abs(offsets))
echo mismatch_active = 1
echo offset_mean_mv = $&offset_mean_mv
echo offset_sigma_mv = $&offset_sigma_mv
echo offset_worst_mv = $&offset_worst_mv
quit
.endc
.end
