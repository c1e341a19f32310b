* Stand-in of iref for the mc bench: eight branches of known spread about 10 uA.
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

* branches
i1 VDD IOUT1 dc 10u
i2 VDD IOUT2 dc 10.1u
i3 VDD IOUT3 dc 9.9u
i4 VDD IOUT4 dc 10.2u
i5 VDD IOUT5 dc 9.8u
i6 VDD IOUT6 dc 10u
i7 VDD IOUT7 dc 10.05u
i8 VDD IOUT8 dc 9.95u
.ends iref
