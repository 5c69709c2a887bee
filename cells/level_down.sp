* vcc to vddl level shifter
.subckt level_down in out vcc vddl gnd

* input inverter on vddl
* Thick oxide because its gates see vcc. The PMOS is twice the NMOS width because it has only
* vddl (1.08 V at ss_cold) of gate drive against the NMOS's full vcc.
xmn_in mid in gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_in mid in vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1

* output inverter
* Its gates see vddl only, so thin-oxide devices of the kit's inv_1 size drive a standard-cell input.
xmn_out out mid gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp_out out mid vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends level_down
