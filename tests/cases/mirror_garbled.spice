* A garbled subcircuit of a {1 8} mirror on 3 rows (nfet_01v8, W 1 um, L 0.5 um),
* for the subcircuit audit of tests/mirror.test: M1 has W and L swapped, M2's m
* is not a number, and the dummy line is missing. The audit must report all three.
.subckt m_garbled D1 D2 G S B
XM1 D1 G S B sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 m=1
XM2 D2 G S B sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=eight
.ends m_garbled
