* vcc good detector
.subckt vcc_good good ena vcc gnd

* local enable inverse
xpe enb ena vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1      ; minimum, drives two gates
xne enb ena gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1      ; minimum

* switched divider
* bias sits at 0.95 vcc for the cascode gates and tap at 0.565 vcc for the pair. All three
* resistors are rhigh of one width, so only their ratio sets the threshold.
xps top enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1      ; supply switch, a few kohm against the 700 kohm divider
xra top bias gnd rhigh w=0.5u l=12u                     ; about 35 kohm
xrb bias tap gnd rhigh w=0.5u l=92.4u                   ; about 275 kohm
xrc tap gnd gnd rhigh w=0.5u l=135.6u                   ; about 400 kohm, trip near 1.88 V at tt
xpt tap enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1    ; empties the tap at power-down

* divider speed-up
* Slightly larger than the tap's own capacitance needs, so the tap overshoots for a few ns
* after ena rises and good is up within about 14 ns at ss_cold. With vcc 5 % below the
* threshold the overshoot lifts sense to at most 0.95 V (ss_hot), short of the first
* inverter's switching point near 1.1 V.
xct bias tap cap_cmim w=6.5u l=6.5u                     ; about 65 fF

* bandgap pair, 1 against 8
xq1 c1 tap e1 gnd npn13G2 Nx=1                         ; unit
xq8a c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units, each its own instance
xq8b c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8c c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8d c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8e c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8f c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8g c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units
xq8h c8 tap e8 gnd npn13G2 Nx=1                        ; one of eight units

* pair resistors
* rppd, whose small temperature coefficient keeps the current at ss_cold within reach of the
* delay. R2 over R1 is set for the flattest threshold from -40 to 85 C.
xr1 e8 e1 gnd rppd w=0.5u l=33.5u                       ; about 17 kohm, about 3 uA a side at the trip
xr2 e1 gnd gnd rppd w=0.5u l=108.4u                     ; about 56 kohm

* cascodes
* Their gates sit at bias, so no collector rises above 0.95 vcc less a threshold, and the
* collectors follow the tap up when ena rises.
xk1 mirror bias c1 gnd sg13_hv_nmos w=1u l=0.5u ng=1    ; small, for the mirror node's settling
xk8 sense bias c8 gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; small, for the sense node's settling

* mirror
xm1 mirror mirror vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ; small gate, settles within a few ns at 1 uA
xm8 sense mirror vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1  ; matches xm1

* sense hold
* sense is held low until bias is well above a threshold, so the cascodes conduct and the
* eight units pull sense low before it is released. This covers power-down and the start
* of a vcc ramp with ena high, where nothing else defines sense.
xhp hold bias vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1     ; strong, so hold falls late
xhn hold bias gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1     ; weak
xhs sense hold gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum

* output
* The first inverter switches near 0.6 vcc, above the 0.5 V that sense reaches when the pair
* says no. The second pull-up is weaker than the first, so good stays low while vcc is still
* too low for any device to conduct.
xi1p goodb sense vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1  ; strong against xi1n
xi1n goodb sense gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1  ; weak, sets the high switching point
xi2p good goodb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1  ; drives a level_down input and its wire
xi2n good goodb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum
.ends vcc_good
