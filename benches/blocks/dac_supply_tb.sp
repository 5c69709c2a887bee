* DAC current against vcc
.include $ROOT/cells/dac.sp
.include $ROOT/cells/dac_bias.sp
.include $ROOT/cells/level_up.sp
.include sg13g2_stdcell.spice

* supply at its corner value for the wake-up, then stepped from 2.3 V down to 1.75 V
* Each level is held for 450 ns and read once settled. A slow ramp would not
* do, because the DAC's source capacitance to vcc adds a displacement current
* of about 0.2 % at 50 mV/us. The last step returns to the corner's supply.
vvcc vcc 0 pwl(0 {vdd} 1u {vdd} 1.05u 2.3 1.50u 2.3 1.55u 2.2 2.00u 2.2 2.05u 2.1 2.50u 2.1 2.55u 2.0 3.00u 2.0 3.05u 1.95 3.50u 1.95 3.55u 1.9 4.00u 1.9 4.05u 1.85 4.50u 1.85 4.55u 1.8 5.00u 1.8 5.05u 1.75 5.50u 1.75 5.55u {vdd} 6.2u {vdd})
vsup vcc vcca 0
vddl vddl 0 {vddl}

* enable through the level shifter at 20 ns, code 256
ven en_s 0 pwl(0 0 20n 0 20.1n {vddl})
xben en_a en_s vddl 0 sg13g2_buf_1
xlu en_a en enb vddl vcc 0 level_up
xwen en 0 cparasitic c=40f
xwenb enb 0 cparasitic c=40f
vin0 c0 0 0
vin1 c1 0 0
vin2 c2 0 0
vin3 c3 0 0
vin4 c4 0 0
vin5 c5 0 0
vin6 c6 0 0
vin7 c7 0 0
vin8 c8 vcc 0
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
save vcc vbm pbias i(vidac)

* wake at the corner's supply, then step vcc
* The figures come from this transient alone, because the operating point of
* the self-biased reference can land in its zero-current state.
echo "dac_supply: en edge at 20 ns, vcc stepped from 2.3 V to 1.75 V from 1 us, back to the corner's supply at 5.5 us"
tran 1n 6.2u 0 5n
let idac = i(vidac)*1e6

* read the wake-up and each level over its last 100 ns
meas tran i_wake_early avg idac from=800n to=900n
meas tran i_wake avg idac from=900n to=1000n
meas tran i_back avg idac from=6.1u to=6.2u
let settle_pct = 100*(i_wake/i_wake_early - 1)
let history_pct = 100*(i_back/i_wake - 1)
print settle_pct history_pct
let i_max = 0
let i_min = 1e9
let moving = 0
let k = 0
foreach level 2.3 2.2 2.1 2.0 1.95 1.9 1.85 1.8 1.75
  let t_end = 1.5u + k*0.5u
  let t_mid = t_end - 100n
  let t_early = t_end - 200n
  meas tran i_level avg idac from=$&t_mid to=$&t_end
  meas tran i_level_early avg idac from=$&t_early to=$&t_mid
  echo "dac_supply: vcc $level V, $&i_level uA"
  if abs(i_level/i_level_early - 1) gt 0.0005
    let moving = 1
  end
  if i_level gt i_max
    let i_max = i_level
  end
  if i_level lt i_min
    let i_min = i_level
  end
  let k = k + 1
end

* give the figure only on a live reference that settles at every level and returns to its wake-up current
if i_wake lt 100
  echo "dac_supply: no current after the wake-up, so no supply figure"
else
  if abs(settle_pct) gt 0.05 | moving gt 0
    echo "dac_supply: the current still moves at the end of a level, so no supply figure"
  else
    if abs(history_pct) gt 0.05
      echo "dac_supply: the current does not return to its wake-up value, so no supply figure"
    else
      let supply_span_pct = 100*(i_max - i_min)/i_wake
      print supply_span_pct
    end
  end
end
.endc
.end
