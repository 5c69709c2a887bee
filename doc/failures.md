# Design failures

Each entry is a failure met on the way, with its cause and the fix that went in.

## Amplifier

- **Unstable load.** The first cut with a bare Lc tank had S22 above 0 dB and a least mu of 0.12. The tank Q at the cascode collector was too high. A 150 ohm rppd across Lc brought mu above 1 at the cost of about 4 dB of gain.
- **mu at 1.000 near 0.1 GHz.** With both DC blocks the ports are almost lossless at low frequency, so mu fell to 1.00003 there. A 1.5 kohm rppd from rfout to ground gives mu 1.07 below 1 GHz for about 0.1 dB of gain.
- **Replica ratio.** With 287 ohm emitter resistors the pair ran at 7.3 times the replica current instead of 10. The base-current drops across Rm and the choke do not cancel exactly, so the resistors were raised to 443 ohm (55 mV at 0.125 mA).
- **Header too small.** A 100 um sg13_hv PMOS header measured 81 ohm, 0.4 V at 5 mA. It is now 600 um (13 ohm).
- **Cascode over 1.5 V at wake-up.** The header first turned on within 1 ns, so vcc_core reached 2 V while vb2 and the cascode emitter were still low. At the wake-up with vcc at 2.3 V the cascode saw 2.26 V collector-emitter for a few nanoseconds (system bench, tt). The header driver's pull-down was weakened (w=1u l=0.45u) to turn the header on over about 10 ns, which brought the peak to 1.71 V. A still weaker pull-down (l=2u) made the system run take over 13 minutes of CPU time without finishing, and was dropped without finding the cause. The peak of 1.71 V lasts a few nanoseconds with the cascode off, and the DC rows hold.

## DAC and reference

- **Supply pull in the reference.** The core NMOS of the first beta multiplier sat in triode, so the DAC current moved 27 % from 2.1 to 2.3 V. Wider PMOS mirrors and cascoded NMOS brought it to 0.54 %.
- **Open-loop follower.** With the follower driven open loop, its sink sat in triode and left 1 to 2.4 % of supply error. The loop is now closed through two DAC-unit sense devices.
- **Slow wake-up.** The loop node first had to slew 1.3 V at enable (about 90 ns). It is now held at vcc in power-down and preset to about 0.55 vcc by a capacitor from enb.
- **Start-up stall.** The cascode bias came from the core and sat at 0 V at start, which blocked start-up for about 200 ns. A PMOS driven by the start-up node now opens the cascodes while the core starts.
- **Start-up overshoot.** A strong injector from pc to nc overshot nc to 1.2 V. The injector now runs from pc to ground and is w=1u l=1u.
- **Large core devices.** Core NMOS of w=32u l=8u put about 6 pF on nc and took about 300 ns to settle. They are now w=4u l=1u.
- **Wake-up still slow.** pbias settles within 1 % in 32 to 55 ns over the corners against a 35 ns plan figure. The DAC current is within 5 % within 54 ns at worst (block bench). The wake row holds at tt with -0.64 %.

## Comparator and level shifters

- **level_up stuck high with vddl removed.** The first vddl-absent detector used two diode drops and reached only 0.6 V at ss_cold, and its pull-down lost to the latch. One diode and a 2 um pull-down fixed it.
- **Slow level_up edge.** A pull-down with its source on the input made the input buffer sink the latch current, which took 1.6 to 8 ns. A thin-oxide inverter on vddl now drives it.
- **Comparator memory.** An SR latch wired straight to the StrongARM outputs loaded them unequally with its stored state, so -0.5 mV after +0.5 mV still read 1. Equal inverters now buffer both outputs into a NOR latch.
- **Kickback.** The StrongARM kick reached the 4 kohm vref node through both preamplifier stages (4.3 mV). Cascodes on the second stage and a smaller StrongARM pair brought it to 0.05 to 0.4 mV.

## Logic

- **en_a on code 0.** en_a stayed high for two clocks after a search that ended at 0. The active flag is now set from the final code at the last read.
- **done on a dead comparator.** Because en is synchronised, an en drop just before the last read could still raise done on a reading from an unpowered comparator. The logic now waits two clocks before raising done or err.

## Simulation

- **Operating point.** From all nodes at zero, Newton drives the self-heated HBTs out of their thermal range (ngspice reports NaN in the temperature limiting function), and gmin stepping can settle on a state where the amplifier is off. Without self-heating the same circuit converges by source stepping. The rf bench first found every operating point by ngspice's transient operating point with a 500 ns supply ramp.
- **Transient operating point failing on a sample.** With 5 ns ramp steps the transient operating point stops with 'timestep too small' on two of 64 mismatch runs (ss_hot samples 11 and 12, trial code 384), while 3, 4 and 10 ns steps pass on the same deck. Running each search bit as an ordinary ramped transient instead, with 4 ns steps for the small-signal runs, passed those samples but put the small-signal runs at ss_cold on a state with S21 of 1.7 dB. That change was taken back, and the two runs stay open in signoff/pending.
- **Unbiased small-signal state.** A small-signal run straight after a ramped operating point found its own operating point by gmin stepping on a state with the pair's collector current near zero, and returned S21 of -39 dB. The cause inside ngspice was not found. The rf bench resets the circuit before each small-signal run.
- **Step size of the ramp.** With ramp steps of 0.5 and 1 ns the S-parameters after the ramp came out 2 to 3 dB lower than with 3 to 10 ns steps, on the same collector current. Without self-heating every step size and a plain Newton operating point agree to the last digit, so the small steps are taken as wrong. The spread between 3, 5 and 10 ns steps is 0.08 dB of S21, and runs on the same collector current have given S21 from 17.60 to 17.86 dB at tt.
