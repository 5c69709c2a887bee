Dewbeam rf bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

* short run after the search
* The search runs on for 20 ns after its last stop, because a first version of it that ended
* on its last stop left ngspice's next transient interrupted at its first step.
.param final_time=20n

* noise grid on 0.1 GHz steps, the band alone in CI; make curves widens it to 10 to 16 GHz
.param noise_from=12G noise_to=14G noise_points=21
.csparam noise_from={noise_from}
.csparam noise_to={noise_to}
.csparam noise_points={noise_points}

* supplies
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}

* bench reference, 50 uA out of iref, collapsing near ground as a real sink would
bref iref 0 i = 50u*tanh(v(iref)/0.05)

* ports, port 1 with a 13 GHz tone that is raised only for the transient check
vp1 rfin 0 dc 0 ac 1 sin(0 0 13G 0 0) portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.include $ROOT/benches/search.inc

.control
* Find every operating point by the transient op, because Newton, gmin and source stepping
* all fail on the whole circuit. The transient op starts with the supplies on, with no
* Newton, gmin or source stepping attempt ahead of it: a failed attempt or a supply ramp left
* NaN on the self-heated HBTs' thermal nodes in some runs, and the op then stopped with
* 'timestep too small'. Every node carries 1 nS to ground (rshunt 1e9), which also keeps
* nearly floating nodes out of that trouble, and moves the current through the 4 kohm
* reference resistor by 0.0004 %. Ahead of a transient the op takes 5 ns steps, because
* 10 ns steps failed in one ff_cold sample.
*
* Every analysis follows a reset, so that nothing of the last one carries over. A reset drops
* the options, so each one is followed by them.
alias opset option noopiter gminsteps=0 srcsteps=0 rshunt=1e9 keepopinfo
alias optransient optran 0 0 0 5n 1u 0

* operating point on the final code
foreach bit 8 7 6 5 4 3 2 1 0
  let bit_value = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
  alterparam b$bit = $&bit_value
end
destroy all
reset
opset
optransient
* The pair current is the emitter coil's current less the base coil's, because the extracted
* core renames the pair's devices.
save all
op
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let ic_error = 100*(ic_pair/(100*50u) - 1)
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
let vce_max = max(vce_q1, max(vce_q2, vce_qm))
let ic_pair_ma = 1000*ic_pair
echo "ic_pair_ma = $&ic_pair_ma"
echo "ic_error_pct = $&ic_error"
echo "vce_max_v = $&vce_max"

* operating-point reference for the small-signal runs
let sense_op = v(vcc) - v(x1.vsense)
let base_op = v(x1.b1)
set sense_ref = "$&sense_op"
set base_ref = "$&base_op"
destroy all

* 13 GHz tone, 5 mV at the port's open-circuit voltage, amplitude over the last 0.5 ns
reset
opset
optransient
alter @vp1[sin] = [ 0 5m 13G 0 0 ]
save v(rfout)
tran 2p 2.5n 0 2p
meas tran tone_high max v(rfout) from=2n to=2.5n
meas tran tone_low min v(rfout) from=2n to=2.5n
let tone_gain = 20*log10((tone_high - tone_low)/5m)
echo "tone_gain_db = $&tone_gain"
set tone_ref = "$&tone_gain"
destroy all

* S-parameters on a 0.1 GHz grid, 0.1 to 40 GHz
* The small-signal state that ngspice keeps after its transient op carries the last time
* steps, so S21 can land tenths of a dB to several dB off in a few runs, and always below
* the tone. Twelve transient-op settings (5, 4, 4.5, 3, 3.5 and 8 ns steps, each with Gear and
* then trapezoidal integration) are tried in turn until S21 at 13 GHz lies within 0.05 dB of the
* tone; the last one is kept if none does, and tone_error_db then shows the miss. Steps of
* 15 ns or more, which spoil the state less, failed to converge in some samples on the
* self-heated HBTs of the bias and vcc detector.
set accepted = 0
set trial = 0
foreach step 5n 4n 4.5n 3n 3.5n 8n
  foreach meth gear trap
    if $accepted eq 0
      if $trial gt 0
        destroy all
      end
      let next_trial = $trial + 1
      set trial = "$&next_trial"
      set kept_step = $step
      set kept_method = $meth
      reset
      opset
      optran 0 0 0 $step 1.25u 0
      option method=$meth
      save all
      sp lin 400 0.1G 40G
      let at_13g = abs(frequency - 13e9) lt 1e6
      let s21_13g = vecmax(db(s_2_1)*at_13g - 1000*(1 - at_13g))
      let sp_error = s21_13g - $tone_ref
      if abs(sp_error) le 0.05
        set accepted = 1
      end
    end
  end
end
echo "small_signal_setting = $trial"
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

* band, 12 to 14 GHz
let band = (frequency ge 11.99e9) and (frequency le 14.01e9)
let s21_band = db(s_2_1)*band + 1000*(1 - band)
let s11_band = db(s_1_1)*band - 1000*(1 - band)
let s21_min = vecmin(s21_band)
let s11_max = vecmax(s11_band)
let band_points = mean(band)*length(band)
echo "band_points = $&band_points"
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "s21_13g_db = $&s21_13g"
echo "tone_error_db = $&sp_error"

* curves for the datasheet, in the run's folder
wrdata rf_sparameters.dat db(s_2_1) db(s_1_1) db(s_2_2) mu

* check the operating point that .sp found for itself
setplot previous
echo "sp operating point from plot $curplotname"
let sp_shift = 1000*max(abs(v(vcc) - v(x1.vsense) - $sense_ref), abs(v(x1.b1) - $base_ref))
set sp_shift = "$&sp_shift"
destroy all

* noise figure against a 290 K source, from the setting that .sp kept
reset
opset
optran 0 0 0 $kept_step 1.25u 0
option method=$kept_method
noise v(rfout) vp1 lin $&noise_points $&noise_from $&noise_to 1
setplot previous
let noise_band = (frequency ge 11.99e9) and (frequency le 14.01e9)

* shares of the band's output noise from the coils' loss and the pair's buses, in percent
let noise_power = mean(noise_band*onoise_spectrum^2)
let noise_lb_pct = 100*mean(noise_band*onoise_r.x1.xlb.r1^2)/noise_power
let noise_le_pct = 100*mean(noise_band*onoise_r.x1.xle.r1^2)/noise_power
let noise_lc_pct = 100*mean(noise_band*onoise_r.x1.xlc.r1^2)/noise_power
let noise_bus_pct = 100*mean(noise_band*(onoise_r.x1.xrb1.r1^2 + onoise_r.x1.xre1.r1^2))/noise_power
echo "noise_lb_pct = $&noise_lb_pct"
echo "noise_le_pct = $&noise_le_pct"
echo "noise_lc_pct = $&noise_lc_pct"
echo "noise_bus_pct = $&noise_bus_pct"
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf*noise_band - 1000*(1 - noise_band))
echo "nf_max_db = $&nf_max"
wrdata rf_noise.dat nf
setplot previous
echo "noise operating point from plot $curplotname"
let noise_shift = 1000*max(abs(v(vcc) - v(x1.vsense) - $sense_ref), abs(v(x1.b1) - $base_ref))
set noise_shift = "$&noise_shift"
destroy all

* largest shift of the small-signal operating points from the search's own, in mV
let op_shift = max($sp_shift, $noise_shift)
echo "op_shift_mv = $&op_shift"
.endc
.end
