Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. A second reading of the plan added cases R1 to R6, a review of the first whole
circuit added C1 to C6, and a review of the drawn core added D3 to D5. Each finding below
was worked through in simulation, and the last column names the run or test that covers
it. A figure in that column comes from the typical corner unless it says otherwise, says
whether the core was the schematic or the extracted layout, and "not yet run" means
exactly that.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit draws an independent 10 % area factor for every npn13G2 instance, so a
       replica of one to four units cannot hold the pair's current within 5 % over 16
       seeds at four corners.
     - serious
     - The comparator checks the pair's own collector current across Rs (40 ohm) against
       iref across Rr (4 kohm), both built from one rppd unit. The replica still sets the
       bias.
     - ``ic_accuracy`` row (cal, 16 seeds at every corner in ``signoff run``, clean-clone
       CI run of 46103e3): all 64 seeds give a figure within -1.57 and +1.00 %. ``make
       mismatch`` (100 seeds at tt, cal): -1.28 to +0.77 %, sigma 0.41 %.
   * - 2
     - In power-down the collectors stay at vcc through Lc while the bases are grounded, so
       the cascode holds the full supply collector-emitter.
     - serious
     - An sg13_hv PMOS header opens vcc_core, and vcc_core is pulled to ground.
     - ``vce_pd`` and ``pd_bases`` rows (powerdown). At tt: 0.25 V and 0.50 mV (clean-clone CI run).
   * - 3
     - Mode changes leave done high on a wrong code or restart the search (en dropped
       mid-search, iref absent, cal held high, asynchronous reset release).
     - serious
     - Search only while enabled, abort on en low, act on a synchronised cal edge only
       when enabled and idle, raise err instead of done at either end of the code range,
       release reset on a clock edge.
     - Logic bench in Icarus (``failures = 0`` of 35,040 checks), with the mode-change
       cases iref absent (err on code 0, en_a never high on code 0, then a search to
       target), cal held high through searches, wake-ups, a reset and an abort, and en
       dropped at every clock of each state. The planted fault done_on_end_code (done
       raised on an end code) gave 3,626 failures on a copy. iref_absent bench at the four
       corners (rows ``iref_absent_err``, ``iref_absent_done``, ``iref_absent_vce``): err
       rises and done stays low at every corner (clean-clone CI run).
   * - 4
     - The enable path ran through the synchroniser, which puts wake-up past 100 ns at
       ss_hot.
     - serious
     - Once done is high, en drives en_a through gates alone.
     - ``wake`` row, en edge 1 ns after and 1 ns before a clock edge. At tt: +0.13 % (clean-clone CI run).
   * - 5
     - A search with full-settle bit transients, and a 13 GHz tone over the whole system
       run, exceed the CI time.
     - serious
     - Each rf bit is an operating point and a 5 ns strobe transient. The system tone is
       gated to 5 ns.
     - CI time, finding C5: clean-clone CI runs of all three configurations took 27 min 57 s and 29 min 43 s on 8 cores.
   * - 6
     - With vddl first the search can run on a dead comparator. With vcc first the level
       shifters can enable the amplifier at any code.
     - moderate
     - The search waits for en_ack. Every level_up output is low while vddl is absent, by a
       detector that pulls the latch down.
     - Block bench ``level_power_tb`` at four corners and two crossings. ``make
       supply-order`` at tt only (schematic with extracted core and DAC): with vcc 2 us late
       and with vddl 2 us late the search ends with done on code 254, the pair current
       0.31 % low, and no HBT of the core above 1.27 V. The same figures came from a rerun
       at cdbba4b, with the bench clock through its bridges alone.
   * - 7
     - The running bench clock costs about 30 uA in power-down.
     - moderate
     - The logic clock is gated with the kit's clock-gating cell while disabled and idle.
     - ``pd_current`` stretch row (85 C). The powerdown bench holds the logic as Yosys
       synthesised it on the kit's standard cells, in a deck of its own at the same
       corner, with its clock held low after reset. At tt and 85 C the analog part draws
       0.166 uA and the logic 0.220 uA, 0.387 uA in all (``signoff sim`` of powerdown at
       5dcebd9, extracted core and DAC). With the bench clock running into the shut gate
       the logic draws 0.836 uA, so the whole circuit reaches 1.00 uA. At ff and 85 C the
       logic's kit cells leak 1.45 uA with the clock held, and the whole circuit draws
       1.66 uA against the 1 uA stretch row (clean-clone CI run of 36ecebc, extracted core
       and DAC; 1.61 uA in ``make schematic`` at 5dcebd9). Both misses are listed in
       signoff/pending.
   * - 8
     - With 8 bits the LSB reaches 1.2 % and a high draw at ss_hot saturates the DAC.
     - moderate
     - 9 bits with full scale about twice the nominal need.
     - rf prints the final code: 254 at tt, 250, 319 and 183 at ss_cold, ss_hot and ff_cold (clean-clone CI run).
   * - 9
     - The calibration time left out the strobe and read clocks.
     - moderate
     - The budget counts them. The logic adds two clocks before done, so that an en drop
       just before the last read cannot raise done.
     - ``cal_time`` row. At tt: 1.605 us from reset release.
   * - 10
     - Enabled on code 0, the cascode loses its Vbe and Q1 reaches 1.57 V.
     - moderate
     - en_a rises together with the first trial code.
     - Logic bench. The system bench prints the largest collector-emitter voltage of the
       whole run (``vce_run_max_v``).
   * - R1
     - A resistor-set DAC reference moves the retained current by about 17 % when vcc
       moves from 2.1 to 2.3 V between calibration and wake-up.
     - serious
     - dac_bias is a cascoded beta-multiplier reference with a start-up circuit and a
       regulated follower. The DAC current moves 0.5 % over the supply range.
     - ``wake_supply`` row of the project (system, third wake-up at the other end of the
       supply range). At tt: +0.68 % (clean-clone CI run).
   * - R2
     - Noise figure and S11 are judged on the schematic only, while the requirement binds
       them on the extracted core.
     - moderate
     - The lna_core configuration will carry nf and s11 rows beside the locked s21 row.
     - The core is drawn and extracted. The main configuration's ``s21``, ``nf`` and
       ``s11`` rows simulate the extracted core at every corner. The lna_core
       configuration's own rows are not measured by signoff while undrawn blocks sit in
       the rf deck, and are listed in signoff/pending with that reason.
   * - R3
     - No row checks the current that the clocked search reaches, so settling, comparator
       memory and kickback go unseen.
     - serious
     - The system bench reports the collector current after its own clocked search
       against 100 iref.
     - ``ic_realtime`` row of the project. At tt: -0.21 %.
   * - R4
     - A repeated search that is aborted or ends at a range end leaves done high on a trial
       or end code.
     - serious
     - done and err clear when a search starts and are set only at its end. After an abort
       or an err the next high level on en starts a search.
     - Logic bench cases for a cal edge and an en drop inside a repeated search.
   * - R5
     - en_ack proves only that the level shifters pass, not that vcc is high enough to
       calibrate.
     - moderate
     - A vcc_good detector, a bandgap comparator of two npn13G2 units against 48, holds
       en_ack low until vcc passes about 1.88 V. level_down now returns good instead of
       ena. This changes the plan, where en_ack was ena brought back. The first detector
       (one unit against eight) spread from 1.787 to 2.048 V over mismatch; the present
       one averages the HBTs' area spread over fifty instances.
     - ``vcc_good`` block bench rows, ``make vcc-good-mismatch`` (threshold 1.860 to
       1.887 V over the corners, 1.808 to 1.951 V over 16 samples a corner, delay 9.1 to
       17.0 ns, 9.0 to 14.8 uA on, under 0.4 nA off). ``make supply-order`` at tt
       with the MOS-shunt vb2: with either supply 2 us late the search ends with done on
       code 254 and the pair current 0.31 % low, and the largest collector-emitter voltage
       is 1.27 V with vddl late and 1.19 V with vcc late (before the detector: code 384 and
       +77.7 % with vddl first).
   * - R6
     - A cal edge during power-down starts a search at the next enable and loses the
       retained code.
     - serious
     - The edge detector's previous-value register is held at 1 while en is low.
     - Logic bench case for cal pulsed in power-down, and the co-simulation block bench.
   * - C1
     - The rf bench printed the current of one operating point, while .sp and .noise found
       their own. With the ramp step changed from 5 to 1 ns, S21 fell from 17.72 to
       14.39 dB on the same code and current.
     - serious
     - ngspice takes the small-signal conductances from the transient operating point's
       last time steps, not from a DC solution, and no single step setting gave the right
       S21 in every run. The bench measures a 13 GHz transient tone first and tries up to
       twelve transient-op settings until S21 at 13 GHz lies within 0.05 dB of it, and
       .noise uses the kept setting. The operating points that .sp and .noise used are
       read against the search's own. The transient op runs without a supply ramp and with
       no Newton or gmin attempt ahead of it, which removed the runs without a figure. The
       design is unchanged. The failure notes give the measurements.
     - ``small_signal_op`` and ``tone_agreement`` rows (rf, every corner). Run r12 of the rf
       bench (four corners, 16 samples each, extracted core and DAC): all 68 runs give a figure, S21
       at 13 GHz lies within 0.05 dB of the tone in every run, and the operating points
       of .sp and .noise lie within 0.015 mV of the search's own. The same held in the 68 runs
       after vb2 moved to the MOS shunt, and in the clean-clone CI run of the version with
       twelve settings (largest miss 0.050 dB), and in 100 seeds of ``make mismatch``.
   * - C4
     - At ss_hot 5 fF more at the pair's base failed S11 and 1.2 ohm in series failed the
       noise figure. The top level carried no base load, and extraction of capacitance
       alone brings no bus resistance back.
     - serious
     - The pair's base and emitter buses are drawn on top metal (0.43 and 0.16 ohm
       estimated from the drawn widths), and the top level carries 0.5 and 0.2 ohm for
       them. The input network is re-centred on the extracted core: Lb 1.4 nH, Le 92 pH,
       Lc 0.75 nH. The plan's coil values change accordingly.
     - ``s21``, ``nf`` and ``s11`` rows of the lna_core configuration and of the main
       configuration, which both simulate the extracted core. Extracted core, rf bench:
       S21 15.67, NF 2.34, S11 -14.44 dB at tt; 13.51, 3.21 and -9.35 dB at ss_hot.
       Lb's loss is 28.8 % of the band's output noise at ss_hot (rf,
       ``noise_lb_pct``).
   * - C6
     - 0.1 ohm of wiring in series with Rs moves the calibrated current by 0.25 %, and no
       such resistance was modelled.
     - moderate
     - Rs and Rr start at one Kelvin point, vcc_sense, fed from vcc through an estimated
       0.3 ohm. The feed's drop reaches both comparator inputs alike.
     - ``ic_accuracy`` row (16 seeds at every corner, from the rf bench until D5 and
       from cal since). Extracted core: -0.04 % at tt (rf).
   * - C6b
     - wake_supply read -2.71 % at ff_cold, while the DAC current moves about 0.5 % over
       the supply range.
     - moderate
     - Cause found: with the code held, 1.72 of the 2.77 % came from vb2, a 0.78 divider
       of vcc, which moved the pair's collector-emitter voltage 0.155 V while the
       replica's stayed put. vb2 now comes from a shunt of two sg13_hv_nmos behind the same
       feed (vb2 = Vgs + Vgs, about 1/gm of the wide device), which moves 27 to 40 mV over
       2.1 to 2.3 V. A first attempt on two diode-connected npn13G2 made the rf bench's
       operating point fail in four runs and was taken back. This changes the plan's
       cascode bias.
     - ``wake_supply`` row (system, every corner, within 5 %): +0.68 % at tt, +1.44 % at
       ss_cold, +1.34 % at ss_hot and -1.27 % at ff_cold, against +1.07, +2.16, +1.59 and
       -2.71 % with the divider (system bench, schematic with extracted core and DAC).
   * - C2
     - Q2's base-collector junction into the grounded vcc_core clamps vb2 near 1 V, so the
       cascode reached 1.61 to 1.89 V collector-emitter at each wake-up.
     - serious
     - vb2 is fed from the switched supply through 0.98 kohm into its 4 pF bypass, so it
       follows vcc_core up within about 7 ns. At power-down vcc_core is emptied by a stronger pull-down (w=16u) and vb2 by a
       weaker one (w=2u l=1u, with the shunt's gate pulled low), so the cascode's emitter no longer falls ahead of its
       collector.
     - ``vce_run`` row (system, 1.6 V, every corner). Before the pull-down change: 1.365 V
       at tt, 1.525 V at ss_cold, 1.303 V at ss_hot and 1.688 V at ff_cold, the last
       3.7 ns after a power-down edge.
   * - C3
     - level_up raises ena before enb falls, so the dac_bias kick landed while its own
       pull-down was on, and the DAC current peaked at 1.9 to 2.6 times its final value.
     - serious
     - The kick comes from a local inverse of enb, and a core-up detector holds the
       follower and the preset until the core carries current. A resistor in series with
       the loop capacitor adds a zero. The bias bench takes en and enb from a level_up.
     - ``bias_startup``, ``bias_stability`` and ``wake_settle`` rows. Phase margin 87 deg
       at tt, 97 at ss_hot. Pair current within 5 % after 47.5 ns at tt, 55.4 at ss_cold,
       57.6 at ss_hot and 42.3 at ff_cold (system, clean-clone CI run). The DAC current alone reaches 2 % in
       34.8 ns at tt and 43 to 71 ns elsewhere, with peaks of +25 to +56 % (listed in
       signoff/pending).
   * - C5
     - CI took 32 to 40 minutes before the extracted configurations, and an extracted DAC
       adds about a thousand devices to each rf run.
     - serious
     - The rf run falls from 132 to about 60 s at tt (the tone no longer runs during the
       search). The DAC is simulated from Magic's extraction with each bit's parallel units
       merged into m= and the dummies dropped, every capacitor kept (signoff's
       ``extracted`` path), which keeps its rf run at the schematic's time instead of six
       times longer.
     - The clean-clone CI run with lna_core and the DAC extracted and all 68 rf runs took
       27 min 57 s on 8 cores (version with the fifty-HBT vcc_good detector), and a second
       clean-clone run of the same circuit 29 min 43 s, within 17 s of the 30 minutes.
   * - D3
     - On a fresh clone ``make``, the README's first command, stopped at once: the rf bench
       needs the merged DAC netlist, and the sim target did not depend on extract.
     - serious
     - ``make`` builds what it simulates: sim, signoff, blocks, crossings, mismatch and
       the supply-order runs depend on extract, which depends on layout. sim runs rf,
       system and powerdown in one ``signoff sim`` call.
     - Fresh clone of 46103e3 with an empty HOME: ``make`` ran rf, system and powerdown at
       tt, every row met, in 5 min 22 s wall and 6.7 CPU-minutes (GNU time). ``make test``
       is the command that .ci/run runs (clean-clone CI run below).
   * - D4
     - The pending row crossings_passives said that signoff could not set the resistor and
       capacitor corners apart from the transistors. A configuration's own corners take
       process, res, cap and hbt separately.
     - moderate
     - benches/crossings.toml adds four crossings to the main configuration, two of them
       passives against transistors, and ``make crossings`` runs every crossing bench at
       all four. The row is gone from signoff/pending.
     - ``make crossings`` (doc/crossings.md): at ss with fast passives, -40 C and 2.1 V the
       rf bench gave S21 15.37, NF 2.09 and S11 -13.82 dB, and at ff with slow passives,
       85 C and 2.3 V 16.11, 2.47 and -12.92 dB. The same runs found the DAC reference's
       loop without gain at ss with fast passives (-106.6 dB at DC, no phase margin),
       which is now a pending row, and a DAC wake-up peak of +137 % at ff with slow
       passives.
   * - D5
     - A clean-clone .ci/run took 32 min 18 s and 210 CPU-minutes on 8 cores, 125 of them
       in 68 rf runs whose search took about 60 % of each. A later machine may have 2
       cores, on which that passes the 120 minutes of a CI run.
     - serious
     - The lock moves ic_accuracy and the DAC's ic_calibrated to a bench cal, so the 64
       mismatch samples skip the small-signal part. The search is one transient that
       stops after each strobe (benches/search.inc, shared by cal and rf), with 200 ns a
       bit, 20 ns steps at most and a truncation-error tolerance of 20, and each stop
       reads the first time point past its period's end. The system and iref_absent
       benches take the clock through its bridges without a kit buffer.
     - Clean-clone .ci/run of 46103e3 with an empty HOME (GNU time): 13 min 42 s wall and
       83.8 CPU-minutes (5001 s user, 29 s system) on 8 cores, exit 0, against a budget
       of 20 minutes and 120 CPU-minutes. Run folders: system 22.8 min (4 runs, longest
       492 s), cal 22.3 min (64 runs, mean 20.9 s), iref_absent 8.1, the dac block bench 6.1, rf 5.0,
       the lna_core configuration's rf 3.8, the dac configuration's cal 1.2, the rest
       12.6 minutes. The search's code and current did not move with 400 ns a bit, 10 ns
       steps or 1 us of transient op at the four corners, nor with a truncation-error
       tolerance of 7 in 16 samples at tt. tests/test_cal_search.py runs the search on a
       behavioural stand-in and stops a planted late read. Two later clean-clone runs:
       882ed7a in 11 min 18 s and 69.6 CPU-minutes, b22bdef
       (the last change to a deck) in 10 min 41 s and 65.4 CPU-minutes, both exit 0 with
       the same figures. With the model bench, the OpenROAD flow, the synthesised logic in
       the power-down bench and two more planted faults, the clean-clone run of 525a5ca
       took 17 min 30 s and 108.2 CPU-minutes (6441 s user, 52 s system), exit 0.
   * - D6
     - Power-down is lost during a supply ramp at cold: with both supplies ramped over
       1 us and en low, level_up's latch settles the wrong way before its vddl-absent
       detector can act, and ena, vb2 and bit8 rise.
     - serious
     - A keeper pair and a capacitor from a to vcc set the latch before any device
       conducts, a capacitor on out holds it at ground, and a capacitor from outb to vcc
       with a second pull-up carries outb up with vcc.
     - ``level_ramp`` row (level_power, six ramp cases): 0.243 V at worst over the four
       corners and the four crossings, against 1.26 V for the first cell at ss_cold.
       ``pd_ramp`` row (powerdown, whole circuit, schematic): 0.20 V at worst over the
       four corners and four crossings. ``make system-slow-cold`` (system bench at the
       slow, cold crossing, schematic with the extracted core and DAC, after the D9 and
       comparator changes): every system row met, wake_settle 58.3 ns.
   * - D9
     - A search on a slowly rising vcc runs below the supply range, where the DAC's current
       per code falls (code 256 at ss_cold: 431 uA at 2.0 V and 137 uA at 1.75 V, against
       447 uA at 2.2 V, schematic probe of the dac block bench's circuit).
     - serious
     - The DAC reference keeps its follower and gains a sink beside it that pulls pbias on
       down once the follower reaches its floor, so the DAC holds its current per code
       down to 1.75 V. The logic aborts a search when en_ack falls after ACK and starts it
       again.
     - ``dac_supply`` row (code 256 held at nine levels of vcc from 2.3 to 1.75 V): spread
       1.68 to 1.85 % at the four corners against 2 %. ``make slow-ramp`` (schematic with
       the extracted core and DAC): every row met at the four corners, pair current +0.9
       to +2.1 % after searches that ended at 1.89 to 1.92 V. Logic bench, en_ack dips of
       three clocks at every clock of a search (71 restarts, code right in every case).
   * - D10
     - A drop of en shorter than a clock during a search powers the analog part down but
       escapes the synchronised abort, and the search ends with done on a wrong code.
     - serious
     - A flop cleared by en holds every drop until the next clock edge, so every drop
       before the last read aborts the search, which starts again once en_ack has fallen.
     - Logic bench: drops of 1, 3, 8, 14 and 20 ns at ten phases of every clock of a search
       (3,600 restarts, 200 drops after the last read kept their search), failures 0 of
       33,069 checks; the RTL before the fix gives 4,372 failures and 268 searches done
       on a wrong code. ``make en-drop`` (en low for 8 ns after the bit-7 strobe, tt,
       schematic with the extracted core and DAC): the search restarted and ended on code
       254 with the pair current -0.31 % from target, every system row met.
