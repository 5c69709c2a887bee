Dewbeam powerdown bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* supplies, ramped from zero
* The bench's logic drivers stand in for the logic's own output cells, whose current the logic deck
* counts, so they draw from a supply of their own.
vcc vcc 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
vdrv vdrv 0 pwl(0 0 1u {vddl})

* bench reference, drawn only while enabled
bref iref 0 i = 50u*tanh(v(iref)/0.05)*(v(ena_s) > 0.5*{vddl} ? 1 : 0)

* logic drivers, enabled on code 256 from 1.2 us and powered down at 1.5 us
vena ena_s 0 pwl(0 0 1.2u 0 1.2002u {vddl} 1.5u {vddl} 1.5002u 0)
vstr str_s 0 dc 0
vcode code_s 0 pwl(0 0 1u {vddl})
xben en_a ena_s vdrv 0 sg13g2_buf_1
xbst strobe str_s vdrv 0 sg13g2_buf_1
xb0 code0 0 vdrv 0 sg13g2_buf_1
xb1 code1 0 vdrv 0 sg13g2_buf_1
xb2 code2 0 vdrv 0 sg13g2_buf_1
xb3 code3 0 vdrv 0 sg13g2_buf_1
xb4 code4 0 vdrv 0 sg13g2_buf_1
xb5 code5 0 vdrv 0 sg13g2_buf_1
xb6 code6 0 vdrv 0 sg13g2_buf_1
xb7 code7 0 vdrv 0 sg13g2_buf_1
xb8 code8 code_s vdrv 0 sg13g2_buf_1
xlcmp cmp_l cmp vdrv 0 sg13g2_buf_1
xlack ack_l en_ack vdrv 0 sg13g2_buf_1

* ports, terminated
rin rfin 0 50
rout rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.control
set num_threads=1
save vcc#branch vddl#branch x1.b1 x1.xcore.b2 x1.xcore.mid x1.e1 x1.c2 x1.vbm x1.xcore.ema x1.vcc_core
+ vcc x1.ena x1.enb x1.strobe_h x1.strobe_hb x1.bit0 x1.bit1 x1.bit2 x1.bit3 x1.bit4 x1.bit5 x1.bit6
+ x1.bit7 x1.nb0 x1.nb1 x1.nb2 x1.nb3 x1.nb4 x1.nb5 x1.nb6 x1.nb7 cmp en_ack
tran 100p 1.8u 0 2n

* level_up outputs while the supplies ramp with en, strobe and code0 to code7 low
* code8 follows vddl up, so its shifter is left out.
let ramp = time le 1.2u
let ena_ramp_max = vecmax(ramp*v(x1.ena))
let enb_ramp_drop = vecmax(ramp*(v(vcc) - v(x1.enb)))
let ramp_excursion = ena_ramp_max
if enb_ramp_drop gt ramp_excursion
  let ramp_excursion = enb_ramp_drop
end
foreach node strobe_h bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
  let high_side = vecmax(ramp*v(x1.$node))
  if high_side gt ramp_excursion
    let ramp_excursion = high_side
  end
end
foreach node strobe_hb nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
  let low_side = vecmax(ramp*(v(vcc) - v(x1.$node)))
  if low_side gt ramp_excursion
    let ramp_excursion = low_side
  end
end
echo "ena_ramp_max_v = $&ena_ramp_max"
echo "enb_ramp_drop_v = $&enb_ramp_drop"
meas tran b1_pd max v(x1.b1) from=1.6u to=1.8u
meas tran b2_pd max v(x1.xcore.b2) from=1.6u to=1.8u
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
meas tran vce1_pd max vce_q1 from=1.6u to=1.8u
meas tran vce2_pd max vce_q2 from=1.6u to=1.8u
meas tran vcem_pd max vce_qm from=1.6u to=1.8u
meas tran ivcc_pd avg vcc#branch from=1.78u to=1.8u
meas tran ivddl_pd avg vddl#branch from=1.78u to=1.8u
let base_max = b1_pd
if b2_pd gt base_max
  let base_max = b2_pd
end
let vce_max = vce1_pd
if vce2_pd gt vce_max
  let vce_max = vce2_pd
end
if vcem_pd gt vce_max
  let vce_max = vcem_pd
end
let idd = -1e6*(ivcc_pd + ivddl_pd)
echo "base_max_v = $&base_max"
echo "vce_max_v = $&vce_max"
echo "analog_idd_ua = $&idd"

* analog outputs that the logic deck holds low
meas tran cmp_pd max v(cmp) from=1.6u to=1.8u
meas tran ack_pd max v(en_ack) from=1.6u to=1.8u
let outputs_pd = max(cmp_pd, ack_pd)
echo "analog_output_max_v = $&outputs_pd"
echo "ramp_excursion_max_v = $&ramp_excursion"
.endc
.end
