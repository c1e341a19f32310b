v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Restart from a held zero state, the supply up from the start (restart bench)} -1200 -1160 0 0 0.6 0.6 {}
C {devices/title.sym} 160 -30 0 0 {name=l1 author="andbias"}
C {iref/iref.sym} 400 -400 0 0 {name=xiref}
C {devices/lab_pin.sym} 400 -530 0 0 {name=p1 lab=supply}
C {devices/gnd.sym} 400 -270 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 520 -470 0 1 {name=p11 lab=out1}
C {devices/lab_pin.sym} 520 -450 0 1 {name=p12 lab=out2}
C {devices/lab_pin.sym} 520 -430 0 1 {name=p13 lab=out3}
C {devices/lab_pin.sym} 520 -410 0 1 {name=p14 lab=out4}
C {devices/lab_pin.sym} 520 -390 0 1 {name=p15 lab=out5}
C {devices/lab_pin.sym} 520 -370 0 1 {name=p16 lab=out6}
C {devices/lab_pin.sym} 520 -350 0 1 {name=p17 lab=out7}
C {devices/lab_pin.sym} 520 -330 0 1 {name=p18 lab=out8}
C {devices/vsource.sym} 160 -400 0 0 {name=Vsupply value="dc \{vdd\}"}
C {devices/lab_pin.sym} 160 -430 0 0 {name=p2 lab=supply}
C {devices/gnd.sym} 160 -370 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 700 -400 0 0 {name=Vout1 value=0.8}
C {devices/lab_pin.sym} 700 -430 0 0 {name=p21 lab=out1}
C {devices/gnd.sym} 700 -370 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 800 -400 0 0 {name=Vout2 value=0.8}
C {devices/lab_pin.sym} 800 -430 0 0 {name=p22 lab=out2}
C {devices/gnd.sym} 800 -370 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 900 -400 0 0 {name=Vout3 value=0.8}
C {devices/lab_pin.sym} 900 -430 0 0 {name=p23 lab=out3}
C {devices/gnd.sym} 900 -370 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 1000 -400 0 0 {name=Vout4 value=0.8}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=p24 lab=out4}
C {devices/gnd.sym} 1000 -370 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 1100 -400 0 0 {name=Vout5 value=0.8}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=p25 lab=out5}
C {devices/gnd.sym} 1100 -370 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 1200 -400 0 0 {name=Vout6 value=0.8}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=p26 lab=out6}
C {devices/gnd.sym} 1200 -370 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 1300 -400 0 0 {name=Vout7 value=0.8}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=p27 lab=out7}
C {devices/gnd.sym} 1300 -370 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 1400 -400 0 0 {name=Vout8 value=0.8}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=p28 lab=out8}
C {devices/gnd.sym} 1400 -370 0 0 {name=l18 lab=GND}
C {devices/asrc.sym} 160 -200 0 0 {name=Btemp function="v=temper"}
C {devices/lab_pin.sym} 160 -230 0 0 {name=p3 lab=temp_c}
C {devices/gnd.sym} 160 -170 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -1200 -1100 0 0 {name=control only_toplevel=true value=".option rshunt=1e11
* Gear integration: under the trapezoidal rule a start-up transient can
* step past 8 V across a resistor unit, where the kit model turns negative,
* and run away to a false solution.
.option method=gear
* The default reltol of 1e-3 let the ramps of six mismatch samples at -40 C
* diverge (A at -2.5 MV); 1e-4 keeps them on the circuit's path.
.option reltol=1e-4
* the held zero state: PB and PC at VDD, every other node at 0 V
.ic v(supply)=\{vdd\} v(xiref.pb)=\{vdd\} v(xiref.pc)=\{vdd\}
.ic v(out1)=0.8 v(out2)=0.8 v(out3)=0.8 v(out4)=0.8 v(out5)=0.8 v(out6)=0.8 v(out7)=0.8 v(out8)=0.8

.control
set num_threads=1
set numdgt=10

* from the held zero state
tran 0.5u 200u 0 0.5u uic

* branch 1 at the end of the window
let n = length(time)
let branch = i(vout1)
let end_ua = 1e6 * branch[n - 1]
let threshold = 0.95 * branch[n - 1]

* from the start
let vdd_v = v(supply)[n - 1]
let from_s = 0

* last upward crossing of 95 %
let above = branch ge threshold
let rising = above[1, n - 1] * (1 - above[0, n - 2]) * (time[1, n - 1] gt from_s)
let k = vecmax(rising * (vector(n - 1) + 1))
let t95_us = 0
if k gt 0
  let crossing_s = time[k - 1] + (threshold - branch[k - 1]) * (time[k] - time[k - 1]) / (branch[k] - branch[k - 1])
  let t95_us = 1e6 * (crossing_s - from_s)
  if t95_us lt 0
    let t95_us = 0
  end
end

* guard: no figure where an inner net lies beyond the rails
let outside_mv = -1e9
foreach net a b qe2 pb pc nb su x ts d1
  let beyond_mv = 1000 * (abs(v(xiref.$net)[n - 1] - vdd_v / 2) - vdd_v / 2 - 0.1)
  let outside_mv = (outside_mv + beyond_mv + abs(outside_mv - beyond_mv)) / 2
end

* figures
if outside_mv gt 0
  echo \\"restart: no figures, an inner net lies $&outside_mv mV beyond the rails, no solution of the circuit\\"
else
  print t95_us
  print end_ua
end
.endc
"}
