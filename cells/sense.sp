* sense
.subckt sense vsense vref vcc_core iref en vcc gnd

* Rs, ten 400 ohm units in parallel, 40 ohm
xrs0 vcc vsense gnd rppd w=2u l=2.8u
xrs1 vcc vsense gnd rppd w=2u l=2.8u
xrs2 vcc vsense gnd rppd w=2u l=2.8u
xrs3 vcc vsense gnd rppd w=2u l=2.8u
xrs4 vcc vsense gnd rppd w=2u l=2.8u
xrs5 vcc vsense gnd rppd w=2u l=2.8u
xrs6 vcc vsense gnd rppd w=2u l=2.8u
xrs7 vcc vsense gnd rppd w=2u l=2.8u
xrs8 vcc vsense gnd rppd w=2u l=2.8u
xrs9 vcc vsense gnd rppd w=2u l=2.8u

* Rr, the same unit ten in series, 4 kohm
xrr0 vcc r1 gnd rppd w=2u l=2.8u
xrr1 r1 r2 gnd rppd w=2u l=2.8u
xrr2 r2 r3 gnd rppd w=2u l=2.8u
xrr3 r3 r4 gnd rppd w=2u l=2.8u
xrr4 r4 r5 gnd rppd w=2u l=2.8u
xrr5 r5 r6 gnd rppd w=2u l=2.8u
xrr6 r6 r7 gnd rppd w=2u l=2.8u
xrr7 r7 r8 gnd rppd w=2u l=2.8u
xrr8 r8 r9 gnd rppd w=2u l=2.8u
xrr9 r9 vref gnd rppd w=2u l=2.8u

* header gate driver
* The weak pull-down turns the header on over about 10 ns, so vcc_core rises after vb2
* and the cascode never holds the full supply while its base is still low.
xmdp hgate en vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2
xmdn hgate en gnd gnd sg13_hv_nmos w=1u l=0.45u

* header, 13 ohm so 65 mV of the Q2 headroom at 5 mA
xmh vcc_core hgate vsense vcc sg13_hv_pmos w=600u l=0.45u ng=60

* vcc_core pull-down, empties the bypass in power-down
* Strong enough to empty the 8.5 pF bypass within about 5 ns, ahead of vb2, so the cascode's
* emitter never falls far below its collector at power-down. The header is 40 times stronger,
* so the overlap at wake-up costs nothing.
xmpd vcc_core hgate gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2

* iref path switch
xmi iref hgate vref vcc sg13_hv_pmos w=4u l=0.45u
.ends sense
