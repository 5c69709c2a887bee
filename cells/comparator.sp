* latched comparator for the current check
.subckt comparator inp inm strobe en out vcc gnd

* gate the strobe with en
* The StrongARM clock is strobe and en, so a strobe while disabled cannot disturb the held result.
* Near-minimum logic, because these gates drive only a few small gates.
xmn_enb enb en gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp_enb enb en vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xmn_clkb_strobe clkb strobe clkb_mid gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmn_clkb_en clkb_mid en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmp_clkb_strobe clkb strobe vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xmp_clkb_en clkb en vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
* clock buffer for the StrongARM tail and four reset gates, about 40 fF
xmn_clk clk clkb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmp_clk clk clkb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2

* bias reference
* About 10 uA from (vcc - Vgs) across 110 kohm of rhigh. The current follows vcc and the rhigh
* corner, which the comparator tolerates because its decision needs no set current.
* switch wide enough to drop under 30 mV
xmp_bias_switch bias_top enb vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xr_bias bias_top bias gnd rhigh w=0.5u l=40u
* unit device of every tail mirror, long for matching and output resistance
xmn_bias bias bias gnd gnd sg13_hv_nmos w=2u l=2u ng=1
* holds every tail off while disabled, so the preamplifier draws leakage only
xmn_bias_off bias enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* first preamplifier stage
* six bias units, about 50 uA
xmn_tail1 tail1 bias gnd gnd sg13_hv_nmos w=12u l=2u ng=6
* 900 um2 a side keeps the pair's threshold mismatch near 0.33 mV (1 sigma), which dominates the
* offset. The area is added in length, because width adds overlap capacitance that the first
* stage's gain multiplies on inm. inm must settle through its 4 kohm source, and the first stage
* from saturation, within 60 ns of a 20 mV step. At l=4u the +0.5 mV decision after -20 mV fails
* at ff, 85 C and 2.1 V, where the pair has under 0.2 V of drain voltage.
xmn_first_inp first_m inp tail1 gnd sg13_hv_nmos w=300u l=3u ng=20
xmn_first_inm first_p inm tail1 gnd sg13_hv_nmos w=300u l=3u ng=20
* 26 kohm drops 0.5 to 0.85 V over the corners and crossings, for a gain near 11 at tt
xr_first_m vcc first_m gnd rppd w=2u l=200u
xr_first_p vcc first_p gnd rppd w=2u l=200u

* second preamplifier stage
* three bias units, about 28 uA
xmn_tail2 tail2 bias gnd gnd sg13_hv_nmos w=6u l=2u ng=3
* 40 um2 a side is enough because the first stage's gain divides its offset
xmn_second_inp second_cascode_m first_p tail2 gnd sg13_hv_nmos w=40u l=1u ng=4
xmn_second_inm second_cascode_p first_m tail2 gnd sg13_hv_nmos w=40u l=1u ng=4
* Cascodes with their gates on vcc keep the StrongARM's kick off the first stage and so off inm.
* They sit near vcc - 1 V, which leaves the pair at least 0.4 V of drain voltage.
xmn_second_cascode_m second_m vcc second_cascode_m gnd sg13_hv_nmos w=10u l=0.45u ng=2
xmn_second_cascode_p second_p vcc second_cascode_p gnd sg13_hv_nmos w=10u l=0.45u ng=2
* 49 kohm of rhigh tracks the rhigh bias, so the drop stays near 0.65 V (0.55 to 0.75 V from
* fast and hot to ff and cold). The extra gain divides the StrongARM's offset.
xr_second_m vcc second_m gnd rhigh w=2u l=70u
xr_second_p vcc second_p gnd rhigh w=2u l=70u

* StrongARM latch
* The input pair is kept small because its gate charge is the kick that reaches inm, and the
* preamplifier gain of 85 to 170 divides its offset. The tail is twice the pair for a fast start.
xmn_arm_tail arm_tail clk gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2
xmn_arm_inp arm_x_set second_p arm_tail gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmn_arm_inm arm_x_reset second_m arm_tail gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmn_arm_cross_set arm_set_n arm_reset_n arm_x_set gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmn_arm_cross_reset arm_reset_n arm_set_n arm_x_reset gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmp_arm_cross_set arm_set_n arm_reset_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmp_arm_cross_reset arm_reset_n arm_set_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
* reset switches, narrow to limit their load on the regenerating nodes
xmp_arm_reset_set arm_set_n clk vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xmp_arm_reset_reset arm_reset_n clk vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xmp_arm_reset_x_set arm_x_set clk vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xmp_arm_reset_x_reset arm_x_reset clk vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1

* equal loads on the StrongARM outputs
* A gate input that changes with the latch state would bias the decision towards the last result.
xmn_set set arm_set_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_set set arm_set_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmn_reset reset arm_reset_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_reset reset arm_reset_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1

* SR latch
* hold = nor(reset, hold_n, enb) and hold_n = nor(set, hold), so en low clears hold. The PMOS
* stacks are widened to balance the NMOS.
xmn_hold_reset hold reset gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmn_hold_fb hold hold_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmn_hold_enb hold enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_hold_reset hold_top1 reset vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1
xmp_hold_fb hold_top2 hold_n hold_top1 vcc sg13_hv_pmos w=3u l=0.4u ng=1
xmp_hold_enb hold enb hold_top2 vcc sg13_hv_pmos w=3u l=0.4u ng=1
xmn_hold_n_set hold_n set gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmn_hold_n_fb hold_n hold gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_hold_n_set hold_n_top set vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmp_hold_n_fb hold_n hold hold_n_top vcc sg13_hv_pmos w=2u l=0.4u ng=1

* output driver
* drives level_down and wiring, a few tens of fF
xmn_out out hold_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmp_out out hold_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
.ends comparator
