# Design failures

Each entry is a failure met on the way, with its cause and the fix that went in.

## Amplifier

- **Unstable load.** The first cut with a bare Lc tank had S22 above 0 dB and a least mu of 0.12. The tank Q at the cascode collector was too high. A 150 ohm rppd across Lc brought mu above 1 at the cost of about 4 dB of gain.
- **mu at 1.000 near 0.1 GHz.** With both DC blocks the ports are almost lossless at low frequency, so mu fell to 1.00003 there. A 1.5 kohm rppd from rfout to ground gives mu 1.07 below 1 GHz for about 0.1 dB of gain.
- **Replica ratio.** With 287 ohm emitter resistors the pair ran at 7.3 times the replica current instead of 10. The base-current drops across Rm and the choke do not cancel exactly, so the resistors were raised to 443 ohm (55 mV at 0.125 mA).
- **Header too small.** A 100 um sg13_hv PMOS header measured 81 ohm, 0.4 V at 5 mA. It is now 600 um (13 ohm).
- **Cascode over 1.5 V at wake-up.** The header first turned on within 1 ns, so vcc_core reached 2 V while vb2 and the cascode emitter were still low. At the wake-up with vcc at 2.3 V the cascode saw 2.26 V collector-emitter for a few nanoseconds (system bench, tt). The header driver's pull-down was weakened (w=1u l=0.45u) to turn the header on over about 10 ns, which brought the peak to 1.71 V. A still weaker pull-down (l=2u) made the system run take over 13 minutes of CPU time without finishing, and was dropped without finding the cause. The peak of 1.71 V lasts a few nanoseconds with the cascode off, and the DC rows hold.

- **S11 on the drawn core.** The first drawn core carried about 30 fF on the base bus (19.5 fF to ground, 10.5 fF to e1), and S11 rose to -6.3 dB at tt with the input network tuned on the schematic. A first layout with 117 fF on b1 gave -3.05 dB. Lb was cut from 1.75 to 1.4 nH and Le raised from 80 to 92 pH, which trades the low input resistance at ss_hot against the high one at ff_cold. Lc moves only the band's tilt and went from 1 to 0.75 nH.
- **Cascode over 1.6 V at power-down.** With the vb2 divider at 0.5 mA, vb2 fell faster than vcc_core at power-down, and the cascode saw 1.688 V at ff_cold, 3.7 ns after the en edge (system bench). The vcc_core pull-down is now stronger and the vb2 pull-down weaker.
- **Collector current moved with vcc (wake_supply).** wake_supply read -2.71 % at ff_cold, while the DAC current moves about 0.5 % over 2.1 to 2.3 V. With the code held (ff_cold, code 182, operating points of the rf deck's circuit), vcc from 2.3 to 2.1 V moved the pair current by -2.77 % and the replica's current, read from its emitter resistor, by -0.58 %. With vb2 held by an ideal source the pair moved by -1.05 %. The rest came from vb2, a 0.78 divider of vcc: the pair's collector-emitter voltage fell from 0.865 to 0.710 V while the replica's stayed at 0.853 V. A vb2 riding on two diode-connected npn13G2 with a 0.11 step of the remaining supply above them moved 43 mV instead of 156 mV, and with the code held the pair moved by -1.54 % at ff_cold, -1.14 % at tt and -0.91 % at ss_hot (before -2.77, -1.83 and -1.24 %, tt and ss_hot at code 256). On the system bench it read -1.47 % at ff_cold, +1.50 % at ss_cold, +1.34 % at ss_hot and +0.72 % at tt (before -2.71, +2.16, +1.59 and +1.07 %), and the largest collector-emitter voltage over the run fell from 1.51 to 1.36 V, with the power-down rows held. It was taken back: the two self-heated diodes made the rf bench's transient operating point stop with 'timestep too small' on the first diode in three of 68 runs (ss_cold nominal and samples 5 and 9) and in ff_cold sample 15 of another run, at step settings that converge on the divider. vb2 now comes from a shunt of two sg13_hv_nmos, a wide device that sinks the feed current and sees vb2 through a diode-connected level shift. It moves 27 to 40 mV over the supply range (hand runs of the cell alone), carries no thermal node, and gave wake_supply of +0.68 % at tt, +1.44 % at ss_cold, +1.34 % at ss_hot and -1.27 % at ff_cold (system bench), with every rf run at the four corners and 16 samples giving a figure.

## DAC and reference

- **Supply pull in the reference.** The core NMOS of the first beta multiplier sat in triode, so the DAC current moved 27 % from 2.1 to 2.3 V. Wider PMOS mirrors and cascoded NMOS brought it to 0.54 %.
- **Open-loop follower.** With the follower driven open loop, its sink sat in triode and left 1 to 2.4 % of supply error. The loop is now closed through two DAC-unit sense devices.
- **Slow wake-up.** The loop node first had to slew 1.3 V at enable (about 90 ns). It is now held at vcc in power-down and preset to about 0.55 vcc by a capacitor from enb.
- **Start-up stall.** The cascode bias came from the core and sat at 0 V at start, which blocked start-up for about 200 ns. A PMOS driven by the start-up node now opens the cascodes while the core starts.
- **Start-up overshoot.** A strong injector from pc to nc overshot nc to 1.2 V. The injector now runs from pc to ground and is w=1u l=1u.
- **Large core devices.** Core NMOS of w=32u l=8u put about 6 pF on nc and took about 300 ns to settle. They are now w=4u l=1u.
- **Start-up order at the top level.** level_up raises ena about 0.2 ns before enb falls, so a kick on en was lost in its own pull-down and the core started 15 to 20 ns late, after the follower and preset had already moved pbias. The kick now comes from a local inverse of enb and the follower waits for a core-up detector.
- **Wake-up past 40 ns at the outer corners.** The DAC current reaches 2 % of final in 34.8 ns at tt, 43 to 45 ns at ff_cold and 68 to 71 ns at ss. Three causes were seen in the waveforms: the preset of the compensation node is 0.1 to 0.2 V off depending on corner, the core's cascode node settles slowly at ss, and the follower's gate starts at 0 V. Six variants were tried and dropped: a cascode diode in the nc branch (+79 % peak at tt), a full-current cascode bias (current -3 to -6 %), a smaller diode load (loop out of range at ss_cold), twice the zero resistor with half the capacitors (27.8 deg at ff_cold), the zero resistor shorted for 15 ns (50 ns at tt) and a kick follower on ncas (+176 % at ff_cold).
- **Wake-up still slow (first circuit).** pbias settles within 1 % in 32 to 55 ns over the corners against a 35 ns plan figure. The DAC current is within 5 % within 54 ns at worst (block bench). The wake row holds at tt with -0.64 %.
- **Current lost below 2 V (design-review finding D9).** A search on a slowly rising vcc runs from about 1.87 V, and there the DAC current per code fell (code 256 at ss_cold: 446.6 uA at 2.2 V, 431.1 at 2.0 V, 358.5 at 1.95 V, 136.9 at 1.75 V, schematic probe of the dac block bench's circuit). The output follower's gate dg had reached 0 V, so pbias could fall no lower than the follower's own Vsg of 0.7 to 0.82 V, while the DAC at -40 C needs pbias near 0.58 V at 1.75 V. The same floor took the loop's gain away at the crossing of slow transistors with fast passives. Five circuits were tried, each on the bias bench at the four corners and on the dac_supply bench:
  1. An NMOS sink for pbias behind an inverting stage in place of the follower. It held the current within 1.4 % from 1.75 to 2.3 V with a 57 to 63 dB loop, but the sink is a current drive, and the loop node wound down while the 7 pF gate line slewed, so the DAC current reached 2 % of final 112 to 199 ns after enable with peaks of +29 to +55 %. Dropped.
  2. The follower kept, with a sink beside it that acts only at its floor: an NMOS xq on sa holds the sink's gate near 0 V while sa lies in the follower's range. With the sink's current mirrored straight from the core's pc node, the DAC current at tt reached 2 % of final in 56 ns (35.7 ns before), and the system bench's wake_settle read 62.3 ns at tt against its 60 ns row. With the sink held off for good the wake-up stayed as slow, and with the mirror gate taken off pc it came back to 35.7 ns, so the gate on pc slowed the core.
  3. The sink's current taken from four DAC units on pbias. The wake-up was the follower's again, but pbias, the sink's current and the sink form a loop of their own that adds gain as pbias falls, and the phase margin at ss_fast_passives fell to 24 deg. Dropped.
  4. The sink's current from a diode of its own, fed from nc by a quarter unit. Wake-up was the follower's, but with 256 uA of sink the loop's unity gain at ss_fast_passives reached 70 MHz with a 45.5 deg margin. Degenerating xq by 100 kohm raised the margin to 55 deg, but the system bench's wake_settle then read 61.3 ns at ss_hot, and the loop's gain at DC at ss_cold rose from 45.5 to 51.2 dB, so the sink was acting at 2.1 V. A degenerated xq cannot pull g below its own source, which is the likely cause (not checked on the waveforms). A 1 kohm resistor under xo cut the sink's current below what the floor needs at ss_cold. A capacitor from g to pbias lowered the margin.
  5. The circuit of attempt 4 with the sink held to about 190 uA and xq at xnl's current density, so that it lets go as dg reaches 0 V. Kept. At ss_fast_passives the loop has 51.3 dB at DC, a 71.4 deg margin and a unity gain at 37 MHz. Wake-up within 2 % in 36.9, 68.6, 66.0 and 42.8 ns at tt, ss_cold, ss_hot and ff_cold (35.7, 68.9, 67.6 and 43.1 ns before), phase margin 73 to 100 deg at the four corners (bias bench).
  A first probe with vcc ramped at 100 mV/us showed a dip of up to 1.2 % near 1.9 V. Held levels show none: the DAC's source capacitance to vcc carries a displacement current of about 0.2 % at 50 mV/us, so the dac_supply bench holds vcc at nine levels. With the kept circuit its spread from 1.75 to 2.3 V is 1.68 to 1.85 % over the four corners (2 % row).

## Comparator and level shifters

- **level_up stuck high with vddl removed.** The first vddl-absent detector used two diode drops and reached only 0.6 V at ss_cold, and its pull-down lost to the latch. One diode and a 2 um pull-down fixed it.
- **Slow level_up edge.** A pull-down with its source on the input made the input buffer sink the latch current, which took 1.6 to 8 ns. A thin-oxide inverter on vddl now drives it.
- **Comparator memory.** An SR latch wired straight to the StrongARM outputs loaded them unequally with its stored state, so -0.5 mV after +0.5 mV still read 1. Equal inverters now buffer both outputs into a NOR latch.
- **Kickback.** The StrongARM kick reached the 4 kohm vref node through both preamplifier stages (4.3 mV). Cascodes on the second stage and a smaller StrongARM pair brought it to 0.05 to 0.4 mV.
- **Offset at the edge of its row.** After devices were added to level_up, the kit drew a different mismatch for each comparator sample, and tt sample 9 read -1.528 mV against the 1.5 mV row (16 samples from -1.528 to +0.651 mV, clean-clone CI run of a6c77ed). DC sweeps of the same 16 samples, which split the offset by stage, put a sigma of 0.52 mV on the first pair, 0.12 mV each on its loads and the second stage, and 0.13 mV on the StrongARM. In sample 9 the first pair's threshold draws differ by about 3 sigma. A wider first pair, at 600u and up to 1600u, left wrong decisions at ff_cold or at ff_slow_passives, because its overlap capacitance, multiplied by the first stage's gain, slows inm's settling through its 4 kohm source. A pair of l=4u passed at the four corners but read +0.5 mV after -20 mV wrongly at fast_hot, where it has under 0.2 V of drain voltage. The pair is now 300u by 3u, and the second stage's loads are 49 kohm for more gain ahead of the StrongARM. The 16 samples at tt lie within -1.284 and +0.530 mV, the decisions hold at the four corners and the four crossings, and kickback fell at each of them (0.385 mV at worst, ff_slow_passives).
- **Power-down lost in a supply ramp (design-review finding D6).** With both supplies ramping from zero at ss and -40 C and every input low, the level_up latch floated at about a third of vcc until vcc passed 1 V, the thick-oxide input pull-downs could not set it with vddl near 0.5 V, and the vddl-absent detector acts only above about 1.3 V of vcc. The enable shifter resolved the wrong way (level_power ramp excursion 1.26 V at ss_cold on the first cell, enb at 0.03 V and ena at 0.96 V in the whole circuit at the slow, cold crossing). A keeper pair gated by out and a 100 fF capacitor from outb to vcc gave 0.34 V, because b still floated and the outb pull-up conducted late. A second outb pull-up gated by out and a 125 fF capacitor gave 0.207 V on the bench, but the whole circuit's powerdown run at the slow, cold crossing still raised ena to 0.45 V and bit0 to bit7 to 1.2 V: those outputs drive PMOS gates or nothing, so out followed vcc through the gate loads of the new devices, and the keeper, which relied on a loaded out, never acted. The bench now has an unloaded case and one with part of the load on vcc, and an 18 fF capacitor from a to vcc with 54 fF on out sets the latch before any device conducts: the bench reads 0.243 V at worst over the corners and crossings, and the whole circuit 0.20 V.

## vcc detector

- **Threshold spread over mismatch.** The first detector, one npn13G2 against eight under a 1u by 0.5u PMOS mirror, held its threshold within 1.86 to 1.91 V at the four corners, but over 16 mismatch samples a corner (signoff sim of the vcc_good bench) it spread from 1.787 to 2.048 V, a sigma of 55 to 72 mV. Hand-run DC sweeps of the cell with the kit's mismatch on for one kind of device at a time (40 samples at tt) put 38 mV of sigma on the HBTs, whose area the kit draws with a 10 % sigma for every instance whatever its Nx, 43 mV on the MOS, of which 39 mV is the mirror, and 9 mV on the resistors. Three attempts:
  1. A 2u by 4u mirror cut the sigma to 44 mV at tt but made good 29 ns late against 20 ns. Taken back.
  2. A 3u by 2u mirror, whose current mismatch falls as 1/L at a fixed current, cut the mirror's part to 9 mV, and good came within 17.8 ns. The HBTs' part remained: over 24 DC samples a corner the sigma was 33 to 50 mV, and one sample at ss_hot reached 2.003 V. Not kept alone.
  3. Two units against 48 (ratio 24) average the HBT spread over more instances and, with 82 mV in place of 54 mV of delta Vbe, need a third less gain: the HBTs' part fell to 25 mV at ss_hot. In the first arrangement sense carried the 48 collectors, and good took 27 to 66 ns at ss_cold. Neither a larger speed-up capacitor, which raised good with vcc at 1.75 V, nor a precharge of the 48 collectors mended it. The mirror is now turned round: its diode takes the 48 units and its output feeds sense on the two-unit side, so sense carries two collectors and falls when vcc is above the threshold. The mirror node is pulled low while hold is up, so it settles from below and sense stays high until it has, and a PMOS gated by bias holds sense at vcc in power-down. With a 2u by 1u mirror and the speed-up capacitor moved to the switched top of the divider, good came within 15.5 ns at ss_cold, and the sigma over 16 samples was 29 to 37 mV. But one of the 16 samples at ss_hot raised good for about 80 ns with vcc at 1.75 V: the tap, with fifty bases on it, first overshoots by about 15 %, then sags as the charge that its step put on the emitters drains, and recovers on the divider's time constant. A divider of half the resistance kept a nominal part's good low with vcc 2 % below its threshold at every corner, but the crossing at ff and 85 C then drew 22.1 uA against the 20 uA row (make crossings). 2.7 uA of it was the first inverter, whose NMOS conducted with sense at its low level of about 0.5 V. That NMOS now stands on a diode, and the divider is 0.75 um wide (two thirds of the first one's resistance) with a 10.5u speed-up capacitor. Over 16 samples a corner (make vcc-good-mismatch) the threshold now lies within 1.808 and 1.951 V with a sigma of 27 to 36 mV, good comes within 17.0 ns, and good stays below 0.2 mV with vcc at 1.75 V in every sample.

## Logic

- **en_a on code 0.** en_a stayed high for two clocks after a search that ended at 0. The active flag is now set from the final code at the last read.
- **done on a dead comparator.** Because en is synchronised, an en drop just before the last read could still raise done on a reading from an unpowered comparator. The logic now waits two clocks before raising done or err.
- **Short en drops missed (design-review finding D10).** en_a is en gated by the active flag, so any drop of en powers the analog part down at once and clears the comparator's held result, but the abort acted on en through a two-flop synchroniser, which misses a drop shorter than a clock. A drop between a strobe and its read then ended the search with done on a wrong code. With a comparator model that forgets its result when en_a falls, the logic bench gave 4,372 failures and 268 searches done on a wrong code over drops of 1 to 20 ns at ten phases of every clock (previous RTL, Icarus). A flop that en itself clears now holds every drop until the next clock edge, and the synchroniser reads that flop, so every drop before the last read aborts the search, and the search starts again once en is back and en_ack has fallen. A fall of en_ack after ACK aborts the search too. The extra flop delays en_sync by one clock, so a cal edge now counts three clocks after en rises (two before).

## Simulation

- **Operating point.** Newton from all nodes at zero sends the self-heated HBTs' thermal nodes to NaN, and Newton, dynamic and true gmin stepping and source stepping all fail on the whole circuit, with the HBT self-heating switched off too. The amplifier alone, the DAC with its reference and the core, and each other block converge on their own. Every operating point of the rf bench therefore comes from ngspice's transient operating point.
- **NaN ahead of the transient operating point.** Four of 64 mismatch runs of the clean-clone CI run gave no figure (ff_cold samples 2, 14 and 15, ss_cold sample 6). Each stopped at the first point of the transient operating point with 'timestep too small' on the first pair unit, just after ngspice reported NaN in the HBT temperature. The state handed to the transient op was already NaN: the two-step gmin ladder that ran and failed ahead of it left NaN on the thermal nodes in those samples. The same happened with a direct Newton attempt, because `optran 1 0 0` turns Newton back on when it is given after `option noopiter` (its first three entries override the options). A supply ramp without any attempt ahead of it failed at tt, code 256, and 10 ns steps without a ramp failed in ff_cold sample 15. The bench now runs `optran 0 0 0` with the supplies on from the start, 5 ns steps ahead of a transient, no gmin or source stepping, and 1 nS on every node (rshunt 1e9, which moves the current through the 4 kohm reference resistor by 0.0004 %). All 68 runs at the four corners with 16 samples each give a figure (rf, `signoff sim` runs r11 and r12 of this bench).
- **Small-signal state after the transient operating point.** The first rf bench gave S21 of 17.72 dB with 5 ns ramp steps and 14.39 dB with 1 ns steps on the same code and collector current. The earlier note blamed the HBT self-heating, which was wrong: the same change moves S21 with self-heating off as well. The cause is in ngspice. Its transient operating point returns right after its last accepted time step, with no DC solution after it, and .sp and .noise take their HBT conductances from that state. With node voltages and collector currents equal to six digits, the first pair unit's gpi read 8.2e-6 S after trapezoidal 30 ns steps, 8.7e-6 S after Gear 10 ns steps and 2.28e-5 S after Gear 30 ns steps (ff_cold sample 6, code 167), and gmu 2.5e-8, 5.5e-8 and 8.8e-7 S. No setting was right in every run. Across seven decks, trapezoidal 30 ns steps put S21 at 13 GHz 6.8 dB low in one, Gear 30 ns steps 0.30 dB low in another and Gear 10 ns steps 0.37 dB low at tt, while the 13 GHz transient tone, which needs no small-signal state, gave the same gain under every setting to 0.001 dB. Steps of 15 ns or more spoil the state least but failed to converge in some samples, with 'timestep too small' on a self-heated HBT of the cascode bias diodes (tried, see above) or of the vcc_good detector (first unit of its pair, tt samples 6 and 7, ss_cold sample 1, 20 ns steps). In every run seen the wrong states put S21 below the tone, never above it: over ten settings from 2 to 4.5 ns steps, S21 at 13 GHz ranged from 13.62 to 14.79 dB against a tone of 14.82 dB (ss_hot sample 12) and from 17.29 to 18.18 dB against 18.20 dB (ff_cold), hand runs of the generated decks. The bench now measures the tone first and runs .sp under up to eight transient-op settings (5, 4, 4.5 and 3 ns steps, each with Gear and then trapezoidal integration) until S21 at 13 GHz lies within 0.05 dB of the tone, and .noise takes the setting that .sp kept. With the first four settings only, four of 68 runs found none within 0.05 dB (tt sample 12 by -0.51 dB, ss_cold sample 4 by -0.60 dB, ss_hot sample 12 by -0.11 dB, ff_cold by -0.07 dB, run r11). With eight, all 68 runs agree within 0.05 dB, 47 on the first setting and none beyond the seventh (run r12). The last setting is kept if none agrees, and its miss is printed as tone_error_db, which the row tone_agreement holds within 0.3 dB at every corner. small_signal_op holds the operating points that .sp and .noise used within 0.5 mV of the search's own (ngspice's keepopinfo). Over 100 seeds at tt (make mismatch) with eight settings, one seed found none within 0.05 dB (-0.66 dB). After the vcc detector changed, and with it every seed's draw, 3.5 ns steps were added as settings 9 and 10: of 100 seeds one took setting 9, and two found none (-0.11 and -2.32 dB, samples 67 and 97). Hand runs of those two decks over six more step sizes found 8 ns with Gear within 0.05 dB in both (-0.036 and -0.008 dB), and 8 ns steps are now settings 11 and 12. With twelve settings all 100 seeds agree within 0.05 dB (make mismatch): 72 on the first setting, two on setting 11, none on 12.
- **Sources left at zero after a ramped transient operating point.** After a transient whose operating point came from a supply ramp, the next analysis's operating point settled at once on a circuit with every source at zero, with no message (found when the search ran without a reset between trials). Every analysis of the rf bench follows a reset.
- **Transient operating point inside a transient (corrected).** An earlier note said that the ramp inside tran converged only after a failed gmin or source stepping attempt, because the attempt leaves a shunt on every node. The ramp was the trouble: without it, and with 1 nS on every node, the transient op converges with no attempt ahead of it (see above).
- **CPU time of the rf run.** The first rf run took 132 s at tt: every operating point tried Newton, both gmin methods and source stepping before the ramp. A 13 GHz tone left running on port 1 during the search made each 5 ns strobe transient take about 1300 time steps. The tone is now raised only for its own run, and the rf run takes 57 to 80 s at tt (8-core machine shared with other runs).
- **Noise figure with per-device contributions.** A .noise run with one summary over its 21 points keeps a single row in its spectrum, so the band's largest noise figure read 2.94 instead of 3.21 dB at ss_hot. The bench asks for a summary at every point, which keeps the spectrum whole.
- **Newton from zero on the new vcc detector.** With fifty HBTs and the mirror turned round, Newton from all nodes at zero left NaN on the detector's nodes in power-down at ss_cold in every run and at ff_cold in 10 of 17, and gmin stepping, source stepping and the transient op that followed then failed from that state. Which runs failed changed with single devices added or taken away, and turning the HBTs' self-heating off did not mend it. The same decks converge when the transient op runs first with no Newton attempt, as in the rf bench, and the vcc_good bench now does that. signoff notes on that bench that its operating point came from the transient fallback, so that a node may float or be unsettled: in power-down the detector's inner nodes are held only by leakage. The system deck at ss_cold, with the default op, needed gmin stepping and gave the same figures as before the change (wake_settle 55.0 ns).
- **Slow vcc_good bench.** With fifty HBTs one run of the bench took about 4 minutes of CPU, because its 211 us ramp ran at the 2 ns steps that the enable delay needs. The bench now runs the enable steps in a 10 us transient with 2 ns steps and the ramp in a second one with 20 ns steps (0.5 mV of vcc a step), on the same circuit and mismatch draw: 35 s a run. At tt, where Newton converged, on the cell of the third attempt before its divider changed, this bench and the transient op together left the thresholds and the delay of the earlier bench unchanged to 0.1 mV and 0.01 ns, and moved the power-down current from 0.114 to 0.126 nA, since nearly floating nodes settle slowly at that level.
- **Blocks missing from the drawn configurations.** After the vcc_good detector went into the top level, the rf runs of the lna_core and dac configurations stopped with 'unknown subckt' on its instance, because their block lists did not name it. The main configuration's runs were unaffected. Both lists now name vcc_good.
- **CI cost of the search.** The rf bench found the code by nine transient operating points of 1 us each, one a bit, and ran in all 68 of CI's runs, 64 of them mismatch samples that need only the current. CI took 32 min 18 s and 210 CPU-minutes on 8 cores. The search now runs in a bench of its own, cal, as one transient that stops after each strobe and sets the next trial code from ngspice's control loop (benches/search.inc, which the rf bench shares). Each trial waits 200 ns, which a run on the settled current showed to be twice the time the pair current needs to come within 0.01 % of its final value at tt. With 400 ns, 10 ns steps and 1 us of transient op, the code and current were the same at the four corners. A truncation-error tolerance of 20 in place of 7 left the code and current of 16 mismatch samples at tt unchanged and cut a third of the run. A cal run took 20.9 s on average in the clean-clone CI run of 46103e3, against 109 s for the old search alone, and the whole CI run 13 min 42 s and 83.8 CPU-minutes.
- **Search stop passed over.** A first version of the single-transient search stopped on time equal to each period's end. At the fast_hot crossing no time step landed on the third stop, so every later bit was read one period late and the search ended on code 224 while the circuit held 225 (make crossings). Each stop now waits for the first time point past its period's end and is deleted once read, and a read more than 20 ns late stops the run (tests/test_cal_search.py applies a late stop to a copy and expects the run to stop).
- **Clock edges through a kit buffer.** In the system bench the 50 MHz clock went through a 200 ohm resistor and a kit buffer before its bridge into the logic. No analog node uses it, but its edges took a third of the run's time steps (38,498 accepted steps and 560 s at tt against 25,103 and 405 s without it). With the clock straight from the digital oscillator into the logic, ngspice stopped with 'time reversal in Icarus Shim VPI' at 3.11 us in three of eight runs (system at tt, iref_absent at ss_cold and ff_cold), where a rejected step went back past a clock edge that the logic had already taken. The clock now passes through its output bridge's 100 ps ramp and back through an input bridge, with no buffer. The six runs of system and iref_absent at tt, ss_cold and ff_cold then finished with the figures of the buffered clock (code, err and done alike, calibration time within 0.1 ns), system at tt in 313 s.
- **CI cost of the dac bench.** The dac bench read static averages over 30 ns windows but ran its transients with 50 ps steps, 88 s a run, and the clean-clone CI run of 793db16 took 19 min 39 s and 118 CPU-minutes against a budget of 20 minutes and 120. With 1 ns steps a run takes about 14 s, and at tt and ff_cold every figure of the bench is the same to five digits except the step from code 255 to 256, which moved by 5e-5 LSB (signoff sim of the bench before and after).

## Model

- **Cubic junction.** The first model gave the pair a cubic transconductance with the coefficients of a fit to the pair's DC sweep. Its third-order term is positive, as an exponential's is, so the gain rose by up to 4 dB at tt as the drive rose, where the transistors compress. The junction is now an exponential of slope gm at the calibrated current, and the model bench holds its second- and third-order terms within 20 % of the cubic fit.
- **Compression too soft.** The exponential junction with its degeneration compresses less than the transistors. The model's gain at 13 GHz follows theirs within 0.08 dB up to -20 dBm of input at every corner, but its input P1dB lies 1.8 to 3.6 dB above theirs at tt, ss_cold and ss_hot and is not reached up to 6 dBm at ff_cold, where the transistors' lies at -16.7 dBm (make model-sweep, with the compression bench on the RF path). The model's collector swing has no limit. The model is not changed yet, and the datasheet gives the transistor figures for compression.
- **A time written twice.** The model sweep stopped at ff_cold on the two-tone run at -15 dBm, because ngspice left two points at the run's end about 1e-16 s apart, which its eight printed digits showed as one time, and the resampling took them for garbled data. Points closer than a millionth of a step are now merged when their values agree within 0.1 % of the signal's span, and two different values at one time still fail.

## Power-down bench

- **Logic in the analog deck.** A first power-down bench put the synthesised logic's 2,100 transistors into the analog deck, which made each run about eight times slower (131 against 16 CPU seconds at tt), or about 15 CPU-minutes more over CI's eight runs. In power-down the two parts meet only at static levels, so the logic now runs in a deck of its own at the same corner and the currents add. The bench checks that cmp and en_ack stay low in the analog deck, where the logic deck holds them low. The logic deck takes about 31 s a run.
- **Charge integrator at zero.** The logic deck first read 0 uA, exactly. Its integrator, a 1 F capacitor charged by the supply current, floated to about 30 kV in the operating point, where the capacitor is open, and 0.2 uA over 100 ns moved it by 2e-14 V, far below the solver's tolerance. The source is now off in the operating point and the capacitor is 1 pF. With 0.5 ns in place of 2 ns largest steps the figures moved by 0.01 %. A current of zero or below now fails the bench.
