* dewbeam_lna parameters at tt
* Written by model/model_bench.py from transistor runs of the RF path with the drawn core
.model dewbeam_lna_model dewbeam_lna
+ cin=2.004215e-12
+ rcin=5.500000e-02
+ rchoke=2.453798e+03
+ cchoke=8.682283e-15
+ lb=1.400000e-09
+ rlb=1.143540e+01
+ rbus_b=5.000000e-01
+ rbus_e=2.000000e-01
+ le=9.200000e-11
+ rle=7.514690e-01
+ lc=7.500000e-10
+ rlc=6.126106e+00
+ rp=1.513021e+02
+ cp=2.007666e-16
+ cout=3.004710e-13
+ rcout=5.500000e-02
+ rout=1.482938e+03
+ crout=4.485294e-16
+ ccore=8.005180e-12
+ rccore=5.500000e-02
+ rfeed=5.485488e+01
+ ic0=4.995180e-03
+ gm=1.808752e-01
+ re=3.582454e+00
+ rb=1.070557e+01
+ cpi=8.882932e-14
+ gpi=1.721391e-04
+ cmu=8.897904e-15
+ cmid=2.469282e-14
+ cpi2=4.053527e-14
+ gm2=8.169218e-02
+ rb2=2.943039e+02
+ cmu2=1.927972e-14
+ cc=2.877830e-14
+ cb=3.156812e-14
+ ce=4.023872e-14
+ cbe=1.826391e-14
+ cce=4.615210e-15
