* Stand-in mirror cells for the mirror bench test: ideal elements with a known ratio,
* ports as a real mirror (D1 D2 ... Dn G S B). The reference branch is a 0 V source
* (the current every output copies) and a 100 kOhm resistor from D1 to S; G is not used
* because the bench ties it to D1. Current flows into the drains of the nfet-sense cells
* and out of the drains of the pfet-sense cells, as in a real mirror of each kind.

* nfet sense, output copies 8 x the reference: ratio {1 8} reads 0 %.
.subckt mirror_standin_n8 d1 d2 g s b
vref d1 r 0
rref r s 100k
fout d2 s vref 8
.ends

* nfet sense, output copies 7.92 x: ratio {1 8} reads 100 (7.92 / 8 - 1) = -1 %.
.subckt mirror_standin_n792 d1 d2 g s b
vref d1 r 0
rref r s 100k
fout d2 s vref 7.92
.ends

* pfet sense, 8 x.
.subckt mirror_standin_p8 d1 d2 g s b
vref r d1 0
rref s r 100k
fout s d2 vref 8
.ends

* pfet sense, 7.92 x.
.subckt mirror_standin_p792 d1 d2 g s b
vref r d1 0
rref s r 100k
fout s d2 vref 7.92
.ends

* Three devices, nfet sense, outputs 8 x and 1.5 x: ratio {2 16 3} reads 0 % at both,
* but only if the outputs are taken in port order and divided by the reference's units.
.subckt mirror_standin_n3 d1 d2 d3 g s b
vref d1 r 0
rref r s 100k
fout2 d2 s vref 8
fout3 d3 s vref 1.5
.ends

* One-way cells: the output copies only reference current that flows the working way
* (into D1 for nfet, out of D1 for pfet) and is 0 otherwise. A linear copy would read
* 0 % even if the bench drove its reference current the wrong way, since both currents
* would flip; these read -100 % then.
.subckt mirror_standin_n_oneway d1 d2 g s b
vref d1 r 0
rref r s 100k
bout d2 s i = 8 * max(i(vref), 0)
.ends

.subckt mirror_standin_p_oneway d1 d2 g s b
vref r d1 0
rref s r 100k
bout s d2 i = 8 * max(i(vref), 0)
.ends

* A broken cell: D1 reaches nothing but the 0 V source, so the reference current has
* no path and the operating point cannot be found. The bench must print no figure.
.subckt mirror_standin_open d1 d2 g s b
vref d1 r 0
fout d2 s vref 8
.ends
