* dewbeam_lna parameters at ss_cold
* Written by model/model_bench.py from transistor runs of the RF path with the drawn core
.model dewbeam_lna_model dewbeam_lna
+ cin=2.203541e-12
+ rcin=5.500000e-02
+ rchoke=2.225100e+03
+ cchoke=8.690103e-15
+ lb=1.400000e-09
+ rlb=1.143540e+01
+ rbus_b=3.817450e-01
+ rbus_e=1.526980e-01
+ le=9.200000e-11
+ rle=7.514690e-01
+ lc=7.500000e-10
+ rlc=6.126106e+00
+ rp=1.639326e+02
+ cp=2.015903e-16
+ cout=3.302158e-13
+ rcout=5.500000e-02
+ rout=1.613757e+03
+ crout=4.490072e-16
+ ccore=8.802485e-12
+ rccore=5.500000e-02
+ rfeed=6.014937e+01
+ ic0=5.006370e-03
+ gm=2.345216e-01
+ re=4.571153e+00
+ rb=1.006170e+01
+ cpi=1.242919e-13
+ gpi=1.822682e-04
+ cmu=9.678493e-15
+ cmid=2.789347e-14
+ cpi2=5.690651e-14
+ gm2=1.054775e-01
+ rb2=2.845477e+02
+ cmu2=2.312695e-14
+ cc=2.787900e-14
+ cb=3.201400e-14
+ ce=4.012182e-14
+ cbe=1.499666e-14
+ cce=4.613591e-15
