v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Branch-to-branch sigma of one mismatch sample (mc bench)} -1200 -1160 0 0 0.6 0.6 {}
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
C {devices/vsource.sym} 160 -400 0 0 {name=Vsupply value="dc \{vdd\} pwl(0 0 20u \{vdd\})"}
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
C {devices/code_shown.sym} -1200 -1100 0 0 {name=control only_toplevel=true value=".param ns_a=0 ns_b=0 ns_qe2=0 ns_pb=0 ns_pc=0 ns_nb=0 ns_su=0 ns_x=0 ns_ts=0 ns_d1=0
.nodeset v(xiref.a)=\{ns_a\} v(xiref.b)=\{ns_b\} v(xiref.qe2)=\{ns_qe2\} v(xiref.pb)=\{ns_pb\} v(xiref.pc)=\{ns_pc\}
.nodeset v(xiref.nb)=\{ns_nb\} v(xiref.su)=\{ns_su\} v(xiref.x)=\{ns_x\} v(xiref.ts)=\{ns_ts\} v(xiref.d1)=\{ns_d1\}
.option rshunt=1e11
* Gear integration: under the trapezoidal rule a start-up transient can
* step past 8 V across a resistor unit, where the kit model turns negative,
* and run away to a false solution.
.option method=gear

.control
set num_threads=1
set numdgt=10

* supply ramp from 0 V
tran 0.5u 200u 0 0.5u uic
set ramp = $curplot
foreach net a b qe2 pb pc nb su x ts d1
  let seed = v(xiref.$net)[length(time) - 1]
  alterparam ns_$net = $&seed
end
reset

* operating point from its end
op
set settled = $curplot
destroy $ramp

* running values of the guard
setplot new
set results = $curplot
let point_count = 0
let r1_least_mv = 1e9
let mean_least_ua = 1e9
let outside_mv = -1e9

* settled point
set point = $settled
* guard and branch values
setplot $point
let point_r1_mv = 1000 * mean(v(xiref.b) - v(xiref.qe2))
let point_mean_ua = 1e6 * mean(i(vout1) + i(vout2) + i(vout3) + i(vout4) + i(vout5) + i(vout6) + i(vout7) + i(vout8)) / 8
let point_mean_ua = point_mean_ua + 1e9 * (abs(mean(v(temp_c)) - 27) gt 0.01)
let point_outside_mv = -1e9
foreach net a b qe2 pb pc nb su x ts d1
  let beyond_mv = 1000 * (abs(mean(v(xiref.$net)) - mean(v(supply)) / 2) - mean(v(supply)) / 2 - 0.1)
  let point_outside_mv = (point_outside_mv + beyond_mv + abs(point_outside_mv - beyond_mv)) / 2
end
let point_ua = vector(8)
foreach branch 1 2 3 4 5 6 7 8
  let point_ua[$branch - 1] = 1e6 * mean(i(vout$branch))
end
setplot $results
let point_count = point_count + 1
let r1_least_mv = (r1_least_mv + \{$point\}.point_r1_mv - abs(r1_least_mv - \{$point\}.point_r1_mv)) / 2
let mean_least_ua = (mean_least_ua + \{$point\}.point_mean_ua - abs(mean_least_ua - \{$point\}.point_mean_ua)) / 2
let outside_mv = (outside_mv + \{$point\}.point_outside_mv + abs(outside_mv - \{$point\}.point_outside_mv)) / 2

* guard
let wrong = point_count eq 0
if r1_least_mv lt 20
  echo \\"mc: no figures, R1 carries $&r1_least_mv mV at a point, a wrong state\\"
  let wrong = 1
end
if mean_least_ua lt 7
  echo \\"mc: no figures, the mean branch current is $&mean_least_ua uA at 27 C, a wrong state\\"
  let wrong = 1
end
if outside_mv gt 0
  echo \\"mc: no figures, an inner net lies $&outside_mv mV beyond the rails, no solution of the circuit\\"
  let wrong = 1
end

* a branch far from the others is a fault of the block, not mismatch
let branch_ua = vector(8)
foreach k 1 2 3 4 5 6 7 8
  let branch_ua[$k - 1] = 1e6 * \{$settled\}.i(vout$k)
end
let mean_ua = mean(branch_ua)
let least_ua = vecmin(branch_ua)
if least_ua lt mean_ua / 2
  echo \\"mc: no figures, a branch carries $&least_ua uA, under half the mean of $&mean_ua uA\\"
  let wrong = 1
end

* figures: sigma about the mean with n - 1, over c4(8) = 0.9650
if wrong eq 0
  let sigma_pct = 100 * sqrt(mean((branch_ua - mean_ua) ^ 2) * 8 / 7) / 0.9650 / mean_ua
  print sigma_pct
end
.endc
"}
