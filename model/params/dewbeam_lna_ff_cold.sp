* dewbeam_lna parameters at ff_cold
* Written by model/model_bench.py from transistor runs of the RF path with the drawn core
.model dewbeam_lna_model dewbeam_lna
+ cin=1.803958e-12
+ rcin=5.500000e-02
+ rchoke=1.685400e+03
+ cchoke=8.672255e-15
+ lb=1.400000e-09
+ rlb=1.143540e+01
+ rbus_b=3.817450e-01
+ rbus_e=1.526980e-01
+ le=9.200000e-11
+ rle=7.514690e-01
+ lc=7.500000e-10
+ rlc=6.126106e+00
+ rp=1.408953e+02
+ cp=1.945207e-16
+ cout=2.705866e-13
+ rcout=5.500000e-02
+ rout=1.333903e+03
+ crout=4.446878e-16
+ ccore=7.204157e-12
+ rccore=5.500000e-02
+ rfeed=4.653036e+01
+ ic0=4.979330e-03
+ gm=2.344198e-01
+ re=2.858075e+00
+ rb=8.847728e+00
+ cpi=7.987479e-14
+ gpi=4.743932e-05
+ cmu=7.332911e-15
+ cmid=2.189629e-14
+ cpi2=3.435661e-14
+ gm2=9.905939e-02
+ rb2=3.121047e+02
+ cmu2=1.679928e-14
+ cc=2.784923e-14
+ cb=3.144015e-14
+ ce=4.028893e-14
+ cbe=1.810762e-14
+ cce=4.568491e-15
