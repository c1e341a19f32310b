* Stand-in tiles for the mirror bench test: the stand-in mirrors of
* mirror_standin.spice placed as members of one tile, ports in the order
* andbias::spice::tile_ports gives. nfet members share the body port B.

* nfet members a (8 x) and b (7.92 x): {1 8} reads 0 % and -1 %.
.subckt standin_tile_n a_D1 a_D2 a_G a_S B b_D1 b_D2 b_G b_S
Xa a_D1 a_D2 a_G a_S B mirror_standin_n8
Xb b_D1 b_D2 b_G b_S B mirror_standin_n792
.ends

* pfet members a (7.92 x) and b (8 x), each with its own body port.
.subckt standin_tile_p a_D1 a_D2 a_G a_S a_B b_D1 b_D2 b_G b_S b_B
Xa a_D1 a_D2 a_G a_S a_B mirror_standin_p792
Xb b_D1 b_D2 b_G b_S b_B mirror_standin_p8
.ends


* pfet stand-ins that copy only with their source at the 1.8 V supply: the output
* current scales with v(s) / 1.8, so a member whose source is not on the supply
* reads far from 0 % and -1 %.
.subckt mirror_standin_p8_supplied d1 d2 g s b
vref r d1 0
rref s r 100k
bout s d2 i = 8 * i(vref) * v(s) / 1.8
.ends

.subckt mirror_standin_p792_supplied d1 d2 g s b
vref r d1 0
rref s r 100k
bout s d2 i = 7.92 * i(vref) * v(s) / 1.8
.ends

* pfet members m01 .. m25 (125 ports, past the 100 nodes from which ngspice 45 reads a
* node named vdd as the parameter {vdd}): odd members copy 8 x, even ones 7.92 x.
.subckt standin_tile_p25
+ m01_D1 m01_D2 m01_G m01_S m01_B m02_D1 m02_D2 m02_G m02_S m02_B
+ m03_D1 m03_D2 m03_G m03_S m03_B m04_D1 m04_D2 m04_G m04_S m04_B
+ m05_D1 m05_D2 m05_G m05_S m05_B m06_D1 m06_D2 m06_G m06_S m06_B
+ m07_D1 m07_D2 m07_G m07_S m07_B m08_D1 m08_D2 m08_G m08_S m08_B
+ m09_D1 m09_D2 m09_G m09_S m09_B m10_D1 m10_D2 m10_G m10_S m10_B
+ m11_D1 m11_D2 m11_G m11_S m11_B m12_D1 m12_D2 m12_G m12_S m12_B
+ m13_D1 m13_D2 m13_G m13_S m13_B m14_D1 m14_D2 m14_G m14_S m14_B
+ m15_D1 m15_D2 m15_G m15_S m15_B m16_D1 m16_D2 m16_G m16_S m16_B
+ m17_D1 m17_D2 m17_G m17_S m17_B m18_D1 m18_D2 m18_G m18_S m18_B
+ m19_D1 m19_D2 m19_G m19_S m19_B m20_D1 m20_D2 m20_G m20_S m20_B
+ m21_D1 m21_D2 m21_G m21_S m21_B m22_D1 m22_D2 m22_G m22_S m22_B
+ m23_D1 m23_D2 m23_G m23_S m23_B m24_D1 m24_D2 m24_G m24_S m24_B
+ m25_D1 m25_D2 m25_G m25_S m25_B
Xm01 m01_D1 m01_D2 m01_G m01_S m01_B mirror_standin_p8_supplied
Xm02 m02_D1 m02_D2 m02_G m02_S m02_B mirror_standin_p792_supplied
Xm03 m03_D1 m03_D2 m03_G m03_S m03_B mirror_standin_p8_supplied
Xm04 m04_D1 m04_D2 m04_G m04_S m04_B mirror_standin_p792_supplied
Xm05 m05_D1 m05_D2 m05_G m05_S m05_B mirror_standin_p8_supplied
Xm06 m06_D1 m06_D2 m06_G m06_S m06_B mirror_standin_p792_supplied
Xm07 m07_D1 m07_D2 m07_G m07_S m07_B mirror_standin_p8_supplied
Xm08 m08_D1 m08_D2 m08_G m08_S m08_B mirror_standin_p792_supplied
Xm09 m09_D1 m09_D2 m09_G m09_S m09_B mirror_standin_p8_supplied
Xm10 m10_D1 m10_D2 m10_G m10_S m10_B mirror_standin_p792_supplied
Xm11 m11_D1 m11_D2 m11_G m11_S m11_B mirror_standin_p8_supplied
Xm12 m12_D1 m12_D2 m12_G m12_S m12_B mirror_standin_p792_supplied
Xm13 m13_D1 m13_D2 m13_G m13_S m13_B mirror_standin_p8_supplied
Xm14 m14_D1 m14_D2 m14_G m14_S m14_B mirror_standin_p792_supplied
Xm15 m15_D1 m15_D2 m15_G m15_S m15_B mirror_standin_p8_supplied
Xm16 m16_D1 m16_D2 m16_G m16_S m16_B mirror_standin_p792_supplied
Xm17 m17_D1 m17_D2 m17_G m17_S m17_B mirror_standin_p8_supplied
Xm18 m18_D1 m18_D2 m18_G m18_S m18_B mirror_standin_p792_supplied
Xm19 m19_D1 m19_D2 m19_G m19_S m19_B mirror_standin_p8_supplied
Xm20 m20_D1 m20_D2 m20_G m20_S m20_B mirror_standin_p792_supplied
Xm21 m21_D1 m21_D2 m21_G m21_S m21_B mirror_standin_p8_supplied
Xm22 m22_D1 m22_D2 m22_G m22_S m22_B mirror_standin_p792_supplied
Xm23 m23_D1 m23_D2 m23_G m23_S m23_B mirror_standin_p8_supplied
Xm24 m24_D1 m24_D2 m24_G m24_S m24_B mirror_standin_p792_supplied
Xm25 m25_D1 m25_D2 m25_G m25_S m25_B mirror_standin_p8_supplied
.ends
