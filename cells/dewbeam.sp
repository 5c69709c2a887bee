* dewbeam
.subckt dewbeam rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl gnd

* logic to vcc domain
xlu_en en_a ena enb vddl vcc gnd level_up
xlu_st strobe strobe_h strobe_hb vddl vcc gnd level_up
xlu_c0 code0 bit0 nb0 vddl vcc gnd level_up
xlu_c1 code1 bit1 nb1 vddl vcc gnd level_up
xlu_c2 code2 bit2 nb2 vddl vcc gnd level_up
xlu_c3 code3 bit3 nb3 vddl vcc gnd level_up
xlu_c4 code4 bit4 nb4 vddl vcc gnd level_up
xlu_c5 code5 bit5 nb5 vddl vcc gnd level_up
xlu_c6 code6 bit6 nb6 vddl vcc gnd level_up
xlu_c7 code7 bit7 nb7 vddl vcc gnd level_up
xlu_c8 code8 bit8 nb8 vddl vcc gnd level_up

* vcc domain back to logic
xld_cmp cmp_h cmp vcc vddl gnd level_down
xld_ack good en_ack vcc vddl gnd level_down

* en_ack waits for vcc
xvg good ena vcc gnd vcc_good

* bias and calibration loop
xdb pbias ena enb vcc gnd dac_bias
xdac vbm pbias nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vcc gnd dac
xcb vb2 enb vcc gnd cascode_bias
xsn vsense vref vcc_core iref ena vcc_sense gnd sense

* feed to the sense block, 5 mA
* Rs and Rr both start at vcc_sense, so the feed's drop reaches the comparator's two inputs
* alike, and no wire of the feed lies in series with Rs alone.
xrfeed vcc vcc_sense Rparasitic r=0.3
xcmp vsense vref strobe_h ena cmp_h vcc gnd comparator

* replica node bypass and pull-down
xcbm vbm gnd cap_cmim w=36.5u l=36.5u
xmbm vbm enb gnd gnd sg13_hv_nmos w=2u l=0.45u

* choke, 2.5 kohm rsil, 0.09 dB of noise on the 50 ohm port
xrch vbm bnode gnd rsil w=0.5u l=183u

* input network, Lb and Le tune the pair to 50 ohm at 13 GHz
* Le is set for the least S11 over the band at ss_hot and ff_cold together, whose fT pull the
* input resistance in opposite directions.
xcin rfin bnode cap_cmim w=36.5u l=36.5u
xlb bnode bl coil l=1.4n
xle el gnd coil l=92p

* base and emitter buses of the pair on top metal, 0.43 and 0.16 ohm drawn
* The core's extraction brings back their capacitance only.
xrb1 bl b1 Rparasitic r=0.5
xre1 e1 el Rparasitic r=0.2

* amplifier
xcore b1 e1 c2 vb2 vbm gnd lna_core

* load, 150 ohm across Lc lowers the tank Q for stability
xlc vcc_core c2 coil l=0.75n
xrp vcc_core c2 gnd rppd w=2u l=0.9u
xcout c2 rfout cap_cmim w=14.1u l=14.1u

* output shunt keeps mu above 1 below 1 GHz
xrout rfout gnd gnd rppd w=1u l=5.5u

* vcc_core bypass
xccore vcc_core gnd cap_cmim w=73u l=73u

* wire loads of blocks not drawn
xwvb2 vb2 gnd cparasitic c=20f
xwsn vsense gnd cparasitic c=40f
xwrf vref gnd cparasitic c=40f
xwst strobe_h gnd cparasitic c=15f
xwcm cmp_h gnd cparasitic c=15f
xwen ena gnd cparasitic c=40f
xwenb enb gnd cparasitic c=40f
xwgd good gnd cparasitic c=15f
.ends dewbeam
