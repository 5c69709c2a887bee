* vddl to vcc level shifter
.subckt level_up in out outb vddl vcc gnd

* invert in on vddl
* Its gates see vddl only, so thin-oxide devices keep this edge fast at 1.08 V.
xmn_inv inb in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmp_inv inb in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1

* input pull-downs
* wide because each must overpower a cross-coupled load with only vddl (1.08 V) on its gate
xmn_set a in gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2
xmn_clear b inb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2

* cross-coupled loads
* Narrow enough for the pull-downs to win at ss_cold with vcc 2.3 V and vddl 1.08 V. Their rise
* time sets the slower edge of each output.
xmp_a a b vcc vcc sg13_hv_pmos w=1.2u l=0.4u ng=1
xmp_b b a vcc vcc sg13_hv_pmos w=1.2u l=0.4u ng=1

* power-up skew
* With vddl near 0.5 V the input pull-downs cannot set the latch while the supplies ramp, and
* below about 1 V of vcc at ss, -40 C no device conducts. xca carries a up with vcc and xco holds
* out at ground, so the latch starts in its power-down state even where out drives no load (the
* code shifters). mp_keep then pulls a up and mn_keep holds b low. Neither device carries current
* in a settled state of either input. Larger capacitors put the slowest edge past 2 ns at ss_hot.
xmp_keep a out vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1
xmn_keep b a gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xca a vcc cap_cmim w=3.5u l=3.5u    ; about 18 fF
xco out gnd cap_cmim w=6u l=6u      ; about 54 fF

* detect an absent vddl
* While vddl is absent the diode and sense devices charge absent to vcc less one threshold, and
* mn_default pulls b low against mp_b, so out is low and outb high by construction, whatever the
* latch held before. It acts only once vcc is above about 1.3 V at ss, -40 C, and the skew above
* holds the state below that. With vddl present the two long devices share vcc - vddl below
* threshold, and the path carries a fraction of a nanoampere (about 0.3 nA at ss, 85 C, vcc 2.3 V,
* vddl 1.08 V). A second diode would cut that further but leaves absent below the NMOS threshold
* at ss_cold.
xmp_drop drop drop vcc vcc sg13_hv_pmos w=0.3u l=6u ng=1
xmp_sense absent vddl drop vcc sg13_hv_pmos w=0.3u l=6u ng=1
* strong against the two long devices, so absent falls as soon as vddl passes a threshold
xmn_sense absent vddl gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
* wins against mp_b with only about 1.2 V on its gate at ss_cold
xmn_default b absent gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* output drivers
* sized for about 50 fF, a few thick-oxide gates and their wiring
xmn_out out a gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1
xmp_out out a vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2
xmn_outb outb b gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2
xmp_outb outb b vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2

* hold outb at vcc through a ramp
* Below about 0.7 V of vcc no device conducts, so outb follows vcc only through xcup, about 125 fF
* against 50 fF of load. mp_ramp takes over from there, because its gate is out, which stays low
* while b still floats at a third of vcc. mn_outb is twice as wide to drive xcup as well.
xmp_ramp outb out vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2
xcup outb vcc cap_cmim w=9.2u l=9.2u
.ends level_up
