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
* The en edge kicks st through xcs, so the core starts within a few ns. The
* weak pull-up on st still starts it when en ramps slowly.
xps st enb vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1     ; weak, under 1 uA against xns1
xns1 st nc gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1      ; holds st low once nc is up
xns2 pc st gnd gnd sg13_hv_nmos w=1u l=1u ng=1        ; injector, weak enough that nc does not overshoot
xpsi stb st vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1     ; minimum inverter
xnsi stb st gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum inverter
xps4 ncas stb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1   ; opens the cascodes while the core starts
xcs en st cap_cmim w=5u l=5u                          ; about 40 fF, several times the st node
xns3 st enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch

* sense, two DAC units against a quarter of the core current
xr0 sa pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xr1 sa pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1  ; DAC unit
xna sm nc gnd gnd sg13_hv_nmos w=1u l=1u ng=1         ; same length as the core for temperature tracking
xnak sa ncas sm gnd sg13_hv_nmos w=4u l=1u ng=1       ; cascode, holds xna at a fixed drain voltage

* loop compensation and wake-up preset
* sa is held at vcc in power-down. When enb falls, xcx pulls it down to about
* 0.55 vcc, close to its settled value, so the loop does not have to slew it.
xca sa gnd cap_cmim w=4u l=4u                         ; about 25 fF, with the parasitics sets the loop bandwidth
xcx sa enb cap_cmim w=6u l=6u                         ; about 55 fF, sets the preset ratio with xca

* level shift
xpl ld enb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1      ; supply switch, opens the path in power-down
xnl ld sa dg gnd sg13_hv_nmos w=4u l=1u ng=1          ; follower, lets sa sit a Vgs above dg
xns dg nc gnd gnd sg13_hv_nmos w=4u l=1u ng=1         ; core unit, its accuracy does not matter inside the loop

* output follower and diode load
* The follower runs near weak inversion for a high gm on the 7 pF DAC gate line.
xf0 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five, 200 um in all
xf1 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf2 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf3 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xf4 fx dg pbias pbias sg13_hv_pmos w=40u l=0.5u ng=1  ; one of five
xnfx fx en gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1     ; enable switch, wide to pull pbias down fast
xd pbias pbias vcc vcc sg13_hv_pmos w=96u l=2.5u ng=64 ; 64 DAC-unit fingers, about 130 uA through the follower

* power-down
xpdc pc en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1      ; minimum switch
xndc nc enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch
xndk ncas enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1   ; minimum switch
xpdb pbias en vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1   ; lifts the 7 pF line to vcc within about 50 ns
xpsa sa en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1      ; minimum switch
xndg dg enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1     ; minimum switch

.ends dac_bias
