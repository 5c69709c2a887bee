comparator input offset
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/level_down.sp
.include sg13g2_stdcell.spice

* mismatch probe, two equal devices that differ only by their mismatch draw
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

* report whether this run carries a mismatch draw
save vprobe_a#branch vprobe_b#branch
op
let probe_split = abs(i(vprobe_a) - i(vprobe_b)) / abs(i(vprobe_a))
let mismatch_active = probe_split gt 1e-6
echo "mismatch_active = $&mismatch_active"
destroy all

* bisect the switching point between -4 mV and +4 mV
save v(out) v(vcc)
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
  destroy all
end
let offset_mv = ($low + $high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
