* 9-bit current DAC
.subckt dac out pbias nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vcc gnd

* bit sources
* The unit (w=1.5u l=2.5u) gives about 1 % current matching at 2 uA, and its
* Vsg near 1.15 V leaves room for the bias loop below pbias at 2.1 V.
xsrc0 s0 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=1   ; LSB unit
xsrc1 s1 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=2   ; 2 units
xsrc2 s2 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=4   ; 4 units
xsrc3 s3 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=8   ; 8 units
xsrc4 s4 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=16  ; 16 units
xsrc5 s5 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=32  ; 32 units
xsrc6 s6 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=64  ; 64 units
xsrc7 s7 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=128 ; 128 units
xsrc8 s8 pbias vcc vcc sg13_hv_pmos w=1.5u l=2.5u ng=1 m=256 ; 256 units, MSB

* bit switches
* The unit (w=1u l=0.5u) holds its source near 1.2 V, which leaves the bit
* source about 0.85 V at vcc = 2.1 V and vbm = 1.0 V. The short channel keeps
* the charge it moves on a code change small.
xsw0 out nb0 s0 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=1   ; scaled with its bit
xsw1 out nb1 s1 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=2   ; scaled with its bit
xsw2 out nb2 s2 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=4   ; scaled with its bit
xsw3 out nb3 s3 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=8   ; scaled with its bit
xsw4 out nb4 s4 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=16  ; scaled with its bit
xsw5 out nb5 s5 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=32  ; scaled with its bit
xsw6 out nb6 s6 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=64  ; scaled with its bit
xsw7 out nb7 s7 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=128 ; scaled with its bit
xsw8 out nb8 s8 vcc sg13_hv_pmos w=1u l=0.5u ng=1 m=256 ; scaled with its bit

.ends dac
