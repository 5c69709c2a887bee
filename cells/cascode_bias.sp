* cascode_bias
.subckt cascode_bias vb2 enb vcc gnd

* head switch, 40 mV at 0.45 mA
xmh top enb vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8

* feed, two 488 ohm units
* vb2 charges its bypass through the feed within about 7 ns of enb, so it follows vcc_core up at
* wake-up and the cascode never holds more than about 1.5 V.
xrt0 top t1 gnd rppd w=2u l=3.5u
xrt1 t1 vb2 gnd rppd w=2u l=3.5u

* shunt, vb2 = Vgs(xms) + Vgs(xmd)
* xms sinks almost all of the feed current and sees vb2 through the level shift xmd, so vb2 looks
* into about 1/gm of xms (170 ohm at tt) and moves 33 mV over 2.1 to 2.3 V, where the former 0.78
* divider moved 155 mV. Both thresholds set vb2, which therefore spreads from 1.66 V (ff_cold) to
* 1.88 V (ss_cold) at 2.2 V. No terminal rises above vcc, inside the 3.3 V rating of the
* thick-oxide devices.

* wide, 55 mV above threshold at 0.41 mA, gm 6.8 mS
xms vb2 gx gnd gnd sg13_hv_nmos w=400u l=0.45u ng=20

* narrow, 0.29 V above threshold at 32 uA, lifts vb2 to 1.72 V at tt
xmd vb2 vb2 gx gnd sg13_hv_nmos w=8u l=1u

* 20 kohm, against 4.5 kohm for xmd, so gx follows 0.8 of vb2
xrx gx gnd gnd rppd w=0.5u l=40u

* gx pull-down in power-down
* xms lets go of vb2 at once, so vb2 falls through xmpd alone and stays behind vcc_core.
xmxpd gx enb gnd gnd sg13_hv_nmos w=2u l=0.45u

* bypass, 4 pF with 0.98 kohm gives 4 ns
xcb vb2 gnd cap_cmim w=52u l=52u

* pull-down in power-down
* vb2 reaches 1 V 8 ns after enb at tt, against about 5 ns for vcc_core, and is below 5 mV after
* 100 ns at ss_hot.
xmpd vb2 enb gnd gnd sg13_hv_nmos w=2u l=1u
.ends cascode_bias
