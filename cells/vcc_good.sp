* vcc good detector
.subckt vcc_good good ena vcc gnd

* local enable inverse
xpe enb ena vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1      ; minimum, drives two gates
xne enb ena gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1      ; minimum

* switched divider
* bias sits at 0.95 vcc for the cascode gates and tap at 0.565 vcc for the pair. All three
* resistors are rhigh of one width, so only their ratio sets the threshold. 0.75 um wide, two
* thirds of the resistance of the first divider: the tap, loaded by fifty HBT bases, recovers
* from the speed-up capacitor's overshoot sooner, which keeps good low with vcc 2 % below the
* threshold at every corner (hand runs), for 1.7 uA more at tt. At 0.5 um, with an 11u
* speed-up capacitor and the first inverter on ground, a sample at ss_hot raised good with
* vcc at 1.75 V; at 1 um the current at ff and 85 C came within 0.7 uA of the 20 uA row.
xps top enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1      ; supply switch, a few kohm against the 470 kohm divider
xra top bias gnd rhigh w=0.75u l=12u                    ; about 23 kohm
xrb bias tap gnd rhigh w=0.75u l=92.4u                  ; about 183 kohm
xrc tap gnd gnd rhigh w=0.75u l=135.6u                  ; about 267 kohm, trip near 1.87 V at tt
xpt tap enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1    ; empties the tap at power-down

* divider speed-up
* From the switched top of the divider, which the supply switch brings up within 2 ns, so the
* tap does not wait on the divider's own time constant through fifty HBT bases. As the HBTs
* turn on, the charge that the tap's step put on their emitters drains through R1 and R2 and
* the tap sags, so it needs more than the capacitive ratio of its cold junctions. Sized for
* a 12 to 15 % first overshoot over the corners, which hurries the decision at 2.1 V; at 11u
* it gave a false good with vcc 3 % below the threshold at ss_hot.
xct top tap cap_cmim w=10.5u l=10.5u                    ; about 165 fF

* bandgap pair, 2 against 48
* The kit gives each npn13G2 instance its own 10 % area spread, whatever its Nx, and the
* threshold carries the pair offset times the gain of the bandgap sum. One unit against eight
* gave a threshold sigma of 55 to 72 mV over the corners (16 samples a corner). Two against 48 average the spread
* over more instances and, with 82 mV in place of 54 mV of delta Vbe, need a third less gain.
xq1_0 c1 tap e1 gnd npn13G2 Nx=1                       ; one of two units, each its own instance
xq1_1 c1 tap e1 gnd npn13G2 Nx=1                       ; one of two units, each its own instance
xq8_0 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_1 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_2 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_3 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_4 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_5 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_6 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_7 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_8 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_9 c8 tap e8 gnd npn13G2 Nx=1                       ; one of 48 units
xq8_10 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_11 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_12 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_13 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_14 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_15 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_16 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_17 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_18 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_19 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_20 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_21 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_22 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_23 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_24 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_25 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_26 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_27 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_28 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_29 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_30 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_31 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_32 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_33 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_34 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_35 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_36 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_37 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_38 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_39 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_40 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_41 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_42 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_43 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_44 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_45 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_46 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units
xq8_47 c8 tap e8 gnd npn13G2 Nx=1                      ; one of 48 units

* pair resistors
* rppd, whose small temperature coefficient keeps the current at ss_cold within reach of the
* delay. R2 over R1 is set for the flattest threshold from -40 to 85 C.
xr1 e8 e1 gnd rppd w=0.5u l=51u                         ; about 26 kohm, about 3 uA a side at the trip
xr2 e1 gnd gnd rppd w=0.5u l=112u                       ; about 58 kohm, threshold 1.86 to 1.87 V from -40 to 85 C at tt

* cascodes
* Their gates sit at bias, so no collector rises above 0.95 vcc less a threshold.
xk1 sense bias c1 gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; small, for the sense node's settling
xk8 mirror bias c8 gnd sg13_hv_nmos w=1u l=0.5u ng=1    ; small

* mirror
* The diode takes the 48 units' current and the output feeds sense, which the two units pull
* down: sense falls when vcc is above the threshold. So sense carries the capacitance of two
* collectors and the mirror node that of 48. The mirror's current mismatch is its threshold
* spread times gm/I, which falls as 1/L at a fixed current: 1u by 0.5u gave 39 mV of threshold
* sigma with one unit against eight, 3u by 2u 9 mV but good at 28 ns at ss_cold.
xm8 mirror mirror vcc vcc sg13_hv_pmos w=2u l=1u ng=1   ; diode
xm1 sense mirror vcc vcc sg13_hv_pmos w=2u l=1u ng=1    ; matches xm8

* wake-up order
* hold stays high until bias is well above a threshold. While it is high and ena is up, the
* mirror node is pulled low, so the mirror settles from below: its output current starts
* above the 48 units' current and sense stays high (no good) until the mirror is settled.
* While bias is low, in power-down and at the start of a vcc ramp with ena high, a small
* PMOS holds sense at vcc; with bias at 0.95 vcc it is off.
xhp hold bias vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1     ; strong, so hold falls late
xhn hold bias gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1     ; weak
xpm mirror hold pmx gnd sg13_hv_nmos w=1u l=0.45u ng=1  ; mirror pull-down while hold is high
xpn pmx ena gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1      ; and only with ena up, so power-down draws nothing
xhs sense bias vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 ; sense held at vcc while bias is low

* output
* sense swings from vcc (no) to about 0.5 V (yes), where two saturated units hold it. The
* first inverter's NMOS stands on a diode, so that low level leaves it off: without the diode
* it drew 2.7 uA at ff and 85 C. The third pull-up is weaker than the second, so good stays
* low while vcc is still too low for any device to conduct.
xi0p sx sense vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1    ; minimum
xi0n sx sense n0 gnd sg13_hv_nmos w=1u l=0.45u ng=1     ; minimum
xi0d n0 n0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1       ; diode, lifts the switching point a threshold
xi1p goodb sx vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1     ; strong against xi1n
xi1n goodb sx gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1     ; weak
xi2p good goodb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1  ; drives a level_down input and its wire
xi2n good goodb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum
.ends vcc_good
