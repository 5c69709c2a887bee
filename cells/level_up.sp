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

* detect an absent vddl
* While vddl is absent the diode and sense devices charge absent to vcc less one threshold, and
* mn_default pulls b low against mp_b, so out is low and outb high by construction, whatever the
* latch held before. With vddl present the two long devices share vcc - vddl below threshold, and
* the path carries a fraction of a nanoampere (about 0.3 nA at ss, 85 C, vcc 2.3 V, vddl 1.08 V).
* A second diode would cut that further but leaves absent below the NMOS threshold at ss_cold.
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
xmn_outb outb b gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1
xmp_outb outb b vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2
.ends level_up
