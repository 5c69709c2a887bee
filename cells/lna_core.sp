* lna_core
.subckt lna_core b1 e1 c2 vb2 vbm gnd

* input pair, ten units at 0.5 mA: fT about 240 GHz at this density
xq1a mid b1 e1 gnd npn13G2 Nx=1
xq1b mid b1 e1 gnd npn13G2 Nx=1
xq1c mid b1 e1 gnd npn13G2 Nx=1
xq1d mid b1 e1 gnd npn13G2 Nx=1
xq1e mid b1 e1 gnd npn13G2 Nx=1
xq1f mid b1 e1 gnd npn13G2 Nx=1
xq1g mid b1 e1 gnd npn13G2 Nx=1
xq1h mid b1 e1 gnd npn13G2 Nx=1
xq1i mid b1 e1 gnd npn13G2 Nx=1
xq1j mid b1 e1 gnd npn13G2 Nx=1

* cascode, same ten units so Vbe and fT track the pair
xq2a c2 b2 mid gnd npn13G2 Nx=1
xq2b c2 b2 mid gnd npn13G2 Nx=1
xq2c c2 b2 mid gnd npn13G2 Nx=1
xq2d c2 b2 mid gnd npn13G2 Nx=1
xq2e c2 b2 mid gnd npn13G2 Nx=1
xq2f c2 b2 mid gnd npn13G2 Nx=1
xq2g c2 b2 mid gnd npn13G2 Nx=1
xq2h c2 b2 mid gnd npn13G2 Nx=1
xq2i c2 b2 mid gnd npn13G2 Nx=1
xq2j c2 b2 mid gnd npn13G2 Nx=1

* cascode base stopper, damps the vb2 bond and bypass loop above 30 GHz
xrb2 vb2 b2 gnd rppd w=2u l=0.8u

* replica, four units at a quarter of the pair's density
xqma vbm bm ema gnd npn13G2 Nx=1
xqmb vbm bm emb gnd npn13G2 Nx=1
xqmc vbm bm emc gnd npn13G2 Nx=1
xqmd vbm bm emd gnd npn13G2 Nx=1

* emitter resistors, 55 mV at 0.125 mA puts the pair at ten times the replica current
xrema ema gnd gnd rppd w=1u l=1.45u
xremb emb gnd gnd rppd w=1u l=1.45u
xremc emc gnd gnd rppd w=1u l=1.45u
xremd emd gnd gnd rppd w=1u l=1.45u

* base resistor, same drop as the choke carries for the pair
xrm vbm bm gnd rppd w=0.5u l=48u
.ends lna_core
