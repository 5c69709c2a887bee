Dewbeam logic power-down bench
.include sg13g2_stdcell.spice
.include $ROOT/build/rtl/cal_logic.sp
.include $ROOT/build/rtl/cal_logic_nets.inc

* supply, measured alone
vddl vddl 0 dc {vddl}

* The reset releases at 5 ns and three clock periods pass it through its synchroniser; the clock
* then rests low from 60 ns (current taken over 100 to 150 ns) and runs two periods more (150 to
* 190 ns) into the clock gate, which stays shut while en is low.
vclk clk_s 0 pwl(0 0 10n 0 10.1n {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0
+ 50n 0 50.1n {vddl} 60n {vddl} 60.1n 0 150n 0 150.1n {vddl} 160n {vddl} 160.1n 0 170n 0
+ 170.1n {vddl} 180n {vddl} 180.1n 0 190n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.1n {vddl})
rclk clk_s clk 200
rrst rst_s rst_n 200
ren en 0 200
rcal cal 0 200
rcmp cmp 0 200
rack en_ack 0 200

xlogic clk rst_n en cal cmp en_ack done err code0 code1 code2 code3 code4 code5 code6 code7 code8 en_a
+ strobe vddl 0 cal_logic

* charge drawn from vddl
* The clock edges' current spikes are averaged from the charge over whole periods, because the
* mean of the sampled current over one period moved by 4 % between 2 ns and 0.2 ns steps.
* The source is off in the operating point, where the capacitor is open and the node would
* float; 1 pF makes 0.2 uA over 50 ns a step of 10 mV, far above the solver's voltage tolerance.
bcharge 0 charge i = time > 0 ? -i(vddl) : 0
ccharge charge 0 1p

.control
set num_threads=1
save vddl charge done err code0 code1 code2 code3 code4 code5 code6 code7 code8 en_a strobe
foreach net $cal_logic_nets
  save xlogic.$net
end
tran 100p 195n 0 2n

* current with the clock held, and with the bench clock running into the stopped gate
meas tran charge_held_start find v(charge) at=100n
meas tran charge_held_end find v(charge) at=150n
meas tran charge_run_start find v(charge) at=150n
meas tran charge_run_end find v(charge) at=190n
let logic_held = 1e6*1e-12*(charge_held_end - charge_held_start)/50e-9
let logic_running = 1e6*1e-12*(charge_run_end - charge_run_start)/40e-9
echo "logic_idd_ua = $&logic_held"
echo "logic_clock_running_ua = $&logic_running"

* every output low and every net at a rail after the reset
let window = time ge 80n
let half = v(vddl)/2
let output_max = 0
foreach net done err code0 code1 code2 code3 code4 code5 code6 code7 code8 en_a strobe
  let level = vecmax(window*v($net))
  if level gt output_max
    let output_max = level
  end
end
echo "logic_output_max_v = $&output_max"
let rail_gap = 0
set gap_net = none
foreach net $cal_logic_nets
  let level = v(xlogic.$net)
  let gap = vecmax(window*((level lt half)*abs(level) + (level ge half)*abs(v(vddl) - level)))
  if gap gt rail_gap
    let rail_gap = gap
    set gap_net = $net
  end
end
echo "farthest from its rail: $gap_net"
echo "logic_rail_gap_max_v = $&rail_gap"
.endc
.end
