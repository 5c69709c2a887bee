* Dewbeam calibration search

* trial code 256 to start, then one trial bit a period
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=1
.param settle=200n
.param period={settle + 4n}
.csparam period={period}
.csparam final_time={final_time}

* logic drivers, kit buffers at vddl
* The strobe rises once a bit after the settling time, and the bench sets the next trial bit
* once it has fallen.
vena ena_s 0 dc {vddl}
vstr str_s 0 pulse(0 {vddl} {settle} 100p 100p 2.9n {period} 9)
vc0 c0_s 0 dc {b0*vddl}
vc1 c1_s 0 dc {b1*vddl}
vc2 c2_s 0 dc {b2*vddl}
vc3 c3_s 0 dc {b3*vddl}
vc4 c4_s 0 dc {b4*vddl}
vc5 c5_s 0 dc {b5*vddl}
vc6 c6_s 0 dc {b6*vddl}
vc7 c7_s 0 dc {b7*vddl}
vc8 c8_s 0 dc {b8*vddl}
xben en_a ena_s vddl 0 sg13g2_buf_1
xbst strobe str_s vddl 0 sg13g2_buf_1
xb0 code0 c0_s vddl 0 sg13g2_buf_1
xb1 code1 c1_s vddl 0 sg13g2_buf_1
xb2 code2 c2_s vddl 0 sg13g2_buf_1
xb3 code3 c3_s vddl 0 sg13g2_buf_1
xb4 code4 c4_s vddl 0 sg13g2_buf_1
xb5 code5 c5_s vddl 0 sg13g2_buf_1
xb6 code6 c6_s vddl 0 sg13g2_buf_1
xb7 code7 c7_s vddl 0 sg13g2_buf_1
xb8 code8 c8_s vddl 0 sg13g2_buf_1

* comparator and acknowledge loads, as the logic's inputs
xlcmp cmp_l cmp vddl 0 sg13g2_buf_1
xlack ack_l en_ack vddl 0 sg13g2_buf_1

.control
set num_threads=1

* Find the first operating point by the transient op, because Newton, gmin and source
* stepping all fail on the whole circuit. It starts with the supplies on and every node on
* 1 nS to ground (rshunt 1e9), with 5 ns steps. 250 ns of it gave the same code and current
* as 1 us at the four corners, since the search waits 200 ns before its first strobe.
option noopiter gminsteps=0 srcsteps=0 rshunt=1e9
optran 0 0 0 5n 250n 0

* Run the whole search as one transient that stops after each strobe, so that each trial
* code starts from the last one's settled state. The including deck sets final_time, the
* run's length on the final code. Steps of up to 20 ns gave the same code and current as
* 10 ns steps at the four corners and as 1 ns steps at tt. A truncation-error tolerance of
* 20 (trtol, 7 by default) gave the same code and current as 7 in 16 mismatch samples at tt,
* and runs a third faster. ngspice may report the first stop as 'Too many iterations without
* convergence'; it is still a pause, and the run resumes from it.
*
* Each stop waits for the first time point past its period's end and is deleted once read,
* because a stop on time equal to a value was passed over once when no step landed on it
* (fast_hot crossing), and every later bit was then read one period late. A read more than
* 20 ns, the largest step, past its period's end stops the run.
foreach trial 1 2 3 4 5 6 7 8 9
  let stop_time = $trial*period
  stop when time > $&stop_time
end
let run_time = 9*period + final_time
save cmp vddl l.x1.xle.l1#branch l.x1.xlb.l1#branch
option trtol=20
tran 50p $&run_time 0 20n

* keep each bit whose trial leaves vsense above vref
let code = 0
foreach bit 8 7 6 5 4 3 2 1 0
  let trial = 9 - $bit
  let read_time = time[length(time) - 1]
  let period_end = trial*period
  if (read_time lt period_end) or (read_time gt period_end + 20n)
    echo "search: bit $bit read at $&read_time s, not within 20 ns after $&period_end s"
    quit 1
  end
  delete $&trial
  let logic_high = v(vddl)[length(v(vddl)) - 1]
  let decision = v(cmp)[length(v(cmp)) - 1] gt logic_high/2
  if decision
    let code = code + 2^$bit
  else
    alter vc$bit dc = 0
  end
  if $bit gt 0
    let next_bit = $bit - 1
    alter vc$&next_bit dc = $&logic_high
  end
  resume
end
delete all
set code = "$&code"
echo "code = $code"
.endc
