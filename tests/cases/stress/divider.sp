* Divider on a gate two levels down

* Give the gate 2/3 of the source's 3.0 V peak at 7 ns, so VGS peaks at 2.000 V
.subckt divider top mid
R1 top mid 1k
R2 mid 0 2k
.ends

.subckt stage top drain
X1 top gate divider
XM1 drain gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XC1 drain 0 cap_cmim w=5u l=5u
.ends

VTOP top 0 PWL(0 0 7n 3.0 10n 0)
VDRAIN drain 0 0.5
X1 top drain stage
