* Stand-in of iref for the psrr bench: branch 1 follows a divider tap of the supply with a 100 kHz pole, falling as the supply rises.
.subckt iref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8

* inner nets the benches read, R1 at 25 mV
va A VSS 0.68
vb B VSS 0.68
vr1 B QE2 0.025
vpb PB VSS 0.73
vpc PC VSS 1.0
vnb NB VSS 0.5
vsu SU VSS 0.03
vx X VSS 0.5
vts TS VSS 1.1
vd1 D1 VSS 0.5

* core current
bcore VDD VSS i=25u

* branch 1: 10 uA times (2 - v(n) / 0.9 V), n half the supply behind 5 kOhm and 318.31 pF
r1 VDD n 10k
r2 n VSS 10k
c1 n VSS 318.31p
b1 VDD IOUT1 i=10u * (2 - v(n, VSS) / 0.9)
i2 VDD IOUT2 dc 10u
i3 VDD IOUT3 dc 10u
i4 VDD IOUT4 dc 10u
i5 VDD IOUT5 dc 10u
i6 VDD IOUT6 dc 10u
i7 VDD IOUT7 dc 10u
i8 VDD IOUT8 dc 10u
.ends iref
