* dewbeam_lna parameters at ss_hot
* Written by model/model_bench.py from transistor runs of the RF path with the drawn core
.model dewbeam_lna_model dewbeam_lna
+ cin=2.204528e-12
+ rcin=5.500000e-02
+ rchoke=3.278600e+03
+ cchoke=8.689830e-15
+ lb=1.400000e-09
+ rlb=1.143540e+01
+ rbus_b=6.023700e-01
+ rbus_e=2.409480e-01
+ le=9.200000e-11
+ rle=7.514690e-01
+ lc=7.500000e-10
+ rlc=6.126106e+00
+ rp=1.624373e+02
+ cp=2.062437e-16
+ cout=3.303637e-13
+ rcout=5.500000e-02
+ rout=1.637785e+03
+ crout=4.515948e-16
+ ccore=8.806428e-12
+ rccore=5.500000e-02
+ rfeed=6.484234e+01
+ ic0=5.011540e-03
+ gm=1.507623e-01
+ re=4.302672e+00
+ rb=1.221469e+01
+ cpi=1.094236e-13
+ gpi=3.946866e-04
+ cmu=1.050720e-14
+ cmid=2.904070e-14
+ cpi2=6.414508e-14
+ gm2=9.026747e-02
+ rb2=2.688716e+02
+ cmu2=2.363604e-14
+ cc=2.837693e-14
+ cb=3.168440e-14
+ ce=4.081965e-14
+ cbe=1.551568e-14
+ cce=4.719230e-15
