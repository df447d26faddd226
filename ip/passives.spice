* daubeta passive models

* Bond pad, lumped
.subckt daubeta_pad PAD VSS
cpad PAD VSS 100f
.ends daubeta_pad

* Off-core inductor with its quality factor set at 2.4 GHz by a series loss
.subckt daubeta_inductor A B l=1n q=10 f0=2.4g
lcoil A mid {l}
rloss mid B {2*3.14159265*f0*l/q}
.ends daubeta_inductor

* Lg, tunes out the input capacitance; 8 nH against the drawn core's G1 and IN, S11 -11 dB or better at every corner
.subckt daubeta_lg A B
xl A B daubeta_inductor l=8n q=10
.ends daubeta_lg

* Ld, resonates the drawn core's OUT near 3 GHz, above the band, since a peak at 2.4 GHz drops Rin and S11 with it
.subckt daubeta_ld A B
xl A B daubeta_inductor l=16n q=10
.ends daubeta_ld
