* DAC bench load and code drivers

* level shifter output stage
.subckt drive in out vcc gnd
xp out in vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1
xn out in gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1
.ends drive

* replica load, copied from the core with its bypass and pull-down
xqma vbm bm ema 0 npn13G2 Nx=1
xqmb vbm bm emb 0 npn13G2 Nx=1
xqmc vbm bm emc 0 npn13G2 Nx=1
xqmd vbm bm emd 0 npn13G2 Nx=1
xrema ema 0 0 rppd w=1u l=1.45u
xremb emb 0 0 rppd w=1u l=1.45u
xremc emc 0 0 rppd w=1u l=1.45u
xremd emd 0 0 rppd w=1u l=1.45u
xrm vbm bm 0 rppd w=0.5u l=48u
xcbm vbm 0 cap_cmim w=36.5u l=36.5u
xmbm vbm enb 0 0 sg13_hv_nmos w=2u l=0.45u
xwvbm vbm 0 cparasitic c=20f
