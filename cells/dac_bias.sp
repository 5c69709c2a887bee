* DAC bias reference
.subckt dac_bias pbias en enb vcc gnd

* core mirror
xp1 pc pc vcc vcc sg13_hv_pmos w=8u l=2u ng=1         ; Vsg near 1.1 V leaves the cascode its headroom at 2.1 V
xp2 nc pc vcc vcc sg13_hv_pmos w=8u l=2u ng=1         ; matches xp1, l=2u keeps the vcc pull on nc small

* core pair, 4 to 1
xn2 nc nc gnd gnd sg13_hv_nmos w=4u l=1u ng=1         ; unit, short to keep the core settling within a few ns
xn1a pm nc ns gnd sg13_hv_nmos w=4u l=1u ng=1         ; one of four units
xn1b pm nc ns gnd sg13_hv_nmos w=4u l=1u ng=1         ; one of four units
xn1c pm nc ns gnd sg13_hv_nmos w=4u l=1u ng=1         ; one of four units
xn1d pm nc ns gnd sg13_hv_nmos w=4u l=1u ng=1         ; one of four units
xn1k pc ncas pm gnd sg13_hv_nmos w=16u l=0.5u ng=1    ; cascode, wide for a low Vgs
xrs ns gnd gnd rppd w=1u l=31.5u                      ; about 8.2 kohm, sets 2.0 uA a DAC unit at tt

* cascode bias
xpk ncas pc vcc vcc sg13_hv_pmos w=2u l=2u ng=1       ; a quarter of the core current
xnk ncas ncas gnd gnd sg13_hv_nmos w=1u l=4u ng=1     ; long and narrow for ncas near 1.15 V

* start-up
* The kick is taken from enk, a local inverse of enb, because en rises before
* enb falls at the top level and a kick on en is lost in xns3. The weak
* pull-up on st still starts the core when vcc ramps slowly with en high.
xpke enk enb vcc vcc sg13_hv_pmos w=1u l=2u ng=1      ; long, so enk rises only once enb is low
xnke enk enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1    ; minimum
xcs enk st cap_cmim w=5u l=5u                         ; about 40 fF, several times the st node
xps st enb vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1     ; weak, under 1 uA against xns1
xns1 st nc gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1      ; holds st low once nc is up
xns2 pc st gnd gnd sg13_hv_nmos w=1u l=1u ng=1        ; injector, a weaker one leaves the core late
xns3 st enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch

* core-up detector
* rdy rises once nc carries the core current. It is low in power-down and
* during the start, with no glitch at the en edges, so it holds the
* follower, the low-supply sink, the preset and the level shift until the
* core is up.
xpu upb gnd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1    ; weak, loses to xnu below a fifth of the core current
xnu upb nc gnd gnd sg13_hv_nmos w=1u l=1u ng=1        ; a quarter of xn2
xpr rdy upb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1     ; minimum
xnr rdy upb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum
xprb rdyb rdy vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the preset cap
xnrb rdyb rdy gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1   ; minimum

* loop probe
* The bias bench injects its loop-gain signal here. The sense gates see only
* this 0 V source, so the loop is unchanged.
vloop sense pbias 0

* sense, four DAC units against half the core current
xr0 sa sense vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xr1 sa sense vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xr2 sa sense vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xr3 sa sense vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xna sm nc gnd gnd sg13_hv_nmos w=1u l=1u ng=1         ; same length as the core for temperature tracking
xnb sm nc gnd gnd sg13_hv_nmos w=1u l=1u ng=1         ; same length as the core for temperature tracking
xnak sa ncas sm gnd sg13_hv_nmos w=8u l=1u ng=1       ; cascode, holds xna and xnb at a fixed drain voltage

* loop compensation and wake-up preset
* xrz puts a zero near the 20 MHz pole of the DAC gate line. sa and z are held
* at vcc until rdy, then rdyb pulls z down to about 0.6 vcc, close to its
* settled value.
xca z gnd cap_cmim w=7u l=7u                          ; about 80 fF, sets the 25 MHz loop bandwidth
xrz sa z gnd rppd w=0.5u l=120u                       ; about 60 kohm
xcx z rdyb cap_cmim w=7u l=7u                         ; sets the preset ratio with xca

* level shift
xpl ld enb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1      ; supply switch, opens the path in power-down
xnl ld sa dg gnd sg13_hv_nmos w=4u l=1u ng=1          ; follower, lets sa sit a Vgs above dg
xns dg nc gnd gnd sg13_hv_nmos w=4u l=1u ng=1         ; core unit
xnt dg nc gnd gnd sg13_hv_nmos w=4u l=1u ng=1         ; second unit, moves the dg pole above the loop bandwidth

* output follower and diode load
xf0 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five, 200 um in all for gm on the 7 pF line
xf1 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf2 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf3 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf4 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xnfx fx rdy gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1    ; enable switch, wide to pull pbias down fast
xd pbias pbias vcc vcc sg13_hv_pmos w=96u l=2.5u ng=64 ; 64 DAC-unit fingers, about 130 uA through the follower

* low-supply sink
* Below about 2 V at -40 C the follower reaches its floor with dg at 0 V, and sa
* falls below the follower's working range. xq then lets g rise and xo pulls
* pbias on down. Above that supply xq holds g at 0 V and xo is off. The
* sink's current comes from a diode of its own, because a mirror gate on pc
* slowed the core and with it the wake-up. A sink of 256 uA put the loop's
* unity gain at 70 MHz and its margin at 45 deg where the sink acts, so its
* current is held near what the floor needs.
xq g sa gnd gnd sg13_hv_nmos w=1.5u l=1u ng=1         ; xnl's current density, so it lets go as dg reaches 0 V
xnpb pb nc gnd gnd sg13_hv_nmos w=1u l=1u ng=1        ; a quarter of xn2, a light load on nc
xppb pb pb vcc vcc sg13_hv_pmos w=2u l=2u ng=1        ; a quarter of xp1
xpg g pb vcc vcc sg13_hv_pmos w=6u l=2u ng=1          ; three times xppb, 12 uA
xng g g gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1         ; mirror input, takes what xq leaves
xo pbias g gnd gnd sg13_hv_nmos w=32u l=0.5u ng=16    ; 16 times xng, about 190 uA at most

* power-down
xpdc pc en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1      ; minimum switch
xndc nc enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch
xndk ncas enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1   ; minimum switch
xpdb pbias en vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1   ; lifts the 7 pF line to vcc within about 50 ns
xpsa sa rdy vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1     ; minimum switch
xndg dg rdyb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1    ; minimum switch
xndq g rdyb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch

.ends dac_bias
