* cascode_bias
.subckt cascode_bias vb2 enb vcc gnd

* head switch, 50 mV at 0.5 mA
xmh top enb vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8

* divider, 7 of 9 matched 488 ohm units, vb2 = 0.78 vcc
* The divider runs at 0.5 mA so that vb2 charges its bypass within a few ns of enb. vb2 then
* follows vcc_core up at wake-up, and the cascode never holds more than about 1.5 V.
xrt0 top t1 gnd rppd w=2u l=3.5u
xrt1 t1 vb2 gnd rppd w=2u l=3.5u
xrb0 vb2 b1 gnd rppd w=2u l=3.5u
xrb1 b1 b2 gnd rppd w=2u l=3.5u
xrb2 b2 b3 gnd rppd w=2u l=3.5u
xrb3 b3 b4 gnd rppd w=2u l=3.5u
xrb4 b4 b5 gnd rppd w=2u l=3.5u
xrb5 b5 b6 gnd rppd w=2u l=3.5u
xrb6 b6 gnd gnd rppd w=2u l=3.5u

* bypass, 4 pF with 0.76 kohm gives 3 ns
xcb vb2 gnd cap_cmim w=52u l=52u

* pull-down in power-down, weak so vb2 falls after vcc_core
xmpd vb2 enb gnd gnd sg13_hv_nmos w=1u l=1u
.ends cascode_bias
