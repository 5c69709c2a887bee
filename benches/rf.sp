Dewbeam rf bench
.include cells/dewbeam.sp
.include sg13g2_stdcell.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0

* supplies
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}

* bench reference, 50 uA out of iref, collapsing near ground as a real sink would
bref iref 0 i = 50u*tanh(v(iref)/0.05)

* logic drivers, kit buffers at vddl
vena ena_s 0 dc {vddl}
vstr str_s 0 pwl(0 0 1n 0 1.1n {vddl} 4n {vddl} 4.1n 0)
vc0 c0_s 0 dc {b0*vddl}
vc1 c1_s 0 dc {b1*vddl}
vc2 c2_s 0 dc {b2*vddl}
vc3 c3_s 0 dc {b3*vddl}
vc4 c4_s 0 dc {b4*vddl}
vc5 c5_s 0 dc {b5*vddl}
vc6 c6_s 0 dc {b6*vddl}
vc7 c7_s 0 dc {b7*vddl}
vc8 c8_s 0 dc {b8*vddl}
xben en_a ena_s vddl 0 sg13g2_buf_1
xbst strobe str_s vddl 0 sg13g2_buf_1
xb0 code0 c0_s vddl 0 sg13g2_buf_1
xb1 code1 c1_s vddl 0 sg13g2_buf_1
xb2 code2 c2_s vddl 0 sg13g2_buf_1
xb3 code3 c3_s vddl 0 sg13g2_buf_1
xb4 code4 c4_s vddl 0 sg13g2_buf_1
xb5 code5 c5_s vddl 0 sg13g2_buf_1
xb6 code6 c6_s vddl 0 sg13g2_buf_1
xb7 code7 c7_s vddl 0 sg13g2_buf_1
xb8 code8 c8_s vddl 0 sg13g2_buf_1

* comparator and acknowledge loads, as the logic's inputs
xlcmp cmp_l cmp vddl 0 sg13g2_buf_1
xlack ack_l en_ack vddl 0 sg13g2_buf_1

* ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

.control
set num_threads=1

* Find every operating point by ramping the supplies over 500 ns, because Newton from all
* nodes at zero drives the self-heated HBTs out of their thermal range. Steps under 3 ns
* leave the HBT small-signal state 2 dB off after the ramp, so the step stays at 5 ns.
option noopiter
option gminsteps=0
option srcsteps=0
optran 0 0 0 5n 1u 500n
* search, one operating point and a strobe transient a bit
let code = 0
foreach bit 8 7 6 5 4 3 2 1 0
  alterparam b$bit=1
  reset
  save cmp vddl
  tran 10p 5n
  let decision = v(cmp)[length(v(cmp)) - 1] gt v(vddl)[0]/2
  if decision
    setplot const
    let code = code + 2^$bit
  else
    alterparam b$bit=0
  end
  destroy all
end
reset
echo "code = $&code"

* operating point on the final code
save all @q.x1.xcore.xq1a.qnpn13g2[ic] @q.x1.xcore.xq1b.qnpn13g2[ic] @q.x1.xcore.xq1c.qnpn13g2[ic] @q.x1.xcore.xq1d.qnpn13g2[ic] @q.x1.xcore.xq1e.qnpn13g2[ic] @q.x1.xcore.xq1f.qnpn13g2[ic] @q.x1.xcore.xq1g.qnpn13g2[ic] @q.x1.xcore.xq1h.qnpn13g2[ic] @q.x1.xcore.xq1i.qnpn13g2[ic] @q.x1.xcore.xq1j.qnpn13g2[ic]
op
let ic_pair = @q.x1.xcore.xq1a.qnpn13g2[ic] + @q.x1.xcore.xq1b.qnpn13g2[ic] + @q.x1.xcore.xq1c.qnpn13g2[ic] + @q.x1.xcore.xq1d.qnpn13g2[ic] + @q.x1.xcore.xq1e.qnpn13g2[ic] + @q.x1.xcore.xq1f.qnpn13g2[ic] + @q.x1.xcore.xq1g.qnpn13g2[ic] + @q.x1.xcore.xq1h.qnpn13g2[ic] + @q.x1.xcore.xq1i.qnpn13g2[ic] + @q.x1.xcore.xq1j.qnpn13g2[ic]
let ic_error = 100*(ic_pair/(100*50u) - 1)
let vce_q1 = v(x1.xcore.mid) - v(x1.e1)
let vce_q2 = v(x1.c2) - v(x1.xcore.mid)
let vce_qm = v(x1.vbm) - v(x1.xcore.ema)
let vce_max = vce_q1
if vce_q2 gt vce_max
  let vce_max = vce_q2
end
if vce_qm gt vce_max
  let vce_max = vce_qm
end
let ic_pair_ma = 1000*ic_pair
echo "ic_pair_ma = $&ic_pair_ma"
echo "ic_error_pct = $&ic_error"
echo "vce_max_v = $&vce_max"

* S-parameters on a 0.1 GHz grid, 0.1 to 40 GHz. Reset first, because a small-signal run
* straight after a ramped operating point settled on a state with the amplifier unbiased.
reset
sp lin 400 0.1G 40G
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

* noise figure against a 290 K source
reset
noise v(rfout) vp1 lin 21 12G 14G
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"
.endc
.end
