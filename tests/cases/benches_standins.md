# Stand-ins of the reference for its benches

`tests/benches.test` runs the decks of `iref/benches` on these subcircuits
in place of the drawn `iref`, so that each figure and each refusal can be
checked against a hand calculation. They are ideal sources and need no models.
Every stand-in has the block's ports, VDD VSS IOUT1 .. IOUT8, and holds the
inner nets that the benches read: A and B at 0.68 V, QE2 below B by the
voltage across R1, PB 0.73 V, PC 1.0 V, NB 0.5 V, SU 0.03 V, X 0.5 V,
TS 1.1 V and D1 0.5 V. A core current of 25 uA runs from VDD to VSS.

## Figures

In `benches_standin_good.spice` R1 carries 25 mV, just past the guard's
20 mV, and every branch carries 10 uA at 27 C, 1.8 V and an output of 0.8 V,
times a factor of temperature T, supply V and its own output Vo.

| Branch | Factor | temp drift_pct | line delta_pct | comp delta_pct |
|---|---|---|---|---|
| 1 | (1 + 1e-3 (T - 27)) (1 + 0.01 (V - 1.8)) (1 + 0.01 (Vo - 0.8)) | 16.5 | 0.36 | 1.0 |
| 2 | (1 - 1e-3 (T - 27)) (1 - 0.02 (V - 1.8)) (1 - 0.004 (Vo - 0.8)) | 16.5 | 0.72 | 0.4 |
| 3 | (1 + 2e-3 max(T - 27, 0)) (1 + 0.1 max(V - 1.8, 0)) (1 + 0.02 max(0.8 - Vo, 0)) | 19.6 | 1.8 | 1.0 |
| 4 | (1 + 4e-3 max(27 - T, 0)) (1 + 0.05 max(1.8 - V, 0)) | 26.8 | 0.9 | 0 |
| 5 | 1 - 1e-5 (T - 27) (T - 117), greatest at 72 C | 12.544 | 0 | 0 |
| 6 | (1 + 1e-3 (T - 27)) (1 + 0.03 max(Vo - 0.8, 0)) | 16.5 | 0 | 1.5 |
| 7, 8 | 1 + 1e-3 (T - 27) | 16.5 | 0 | 0 |

The op bench reads 10 uA in each branch and a core current of 25 uA. The
benches' 100 GOhm shunt moves a branch current by 8 pA, 1e-6 of it.

## The guard

| Stand-in | R1 | Branches | The benches print |
|---|---|---|---|
| `benches_standin_r1_10mv.spice` | 10 mV | 10 uA | nothing |
| `benches_standin_mean_6p5ua.spice` | 25 mV | 6.5 uA | nothing at 27 C; op prints at 125 C |
| `benches_standin_mean_7p5ua.spice` | 25 mV | 7.5 uA | every figure |
| `benches_standin_rails.spice` | 25 mV | 10 uA, X at 2.2 V | nothing |
| `benches_standin_r1_sags.spice` | 25 mV, 5.4 mV at 125 C, 7 mV at 1.62 V, 15 mV with output 8 at 1.3 V | 10 uA | op every figure, the sweeps nothing |
| `benches_standin_mean_sags.spice` | 25 mV | 10 uA, 5.1 uA at 125 C, 6.4 uA at 1.62 V, 5 uA with output 1 at 1.3 V | temp a drift of 49 %, line and comp nothing |

## The loop

`benches_standin_loop.spice` closes a loop through an ideal Mdrv,
`standin_mdrv`, of 1 mS from its gate X into 1 kOhm at PB, a gain of
`standin_loop_gain` (1001) and two poles back to X through 1 kOhm. Mdrv's
gate has 1 MOhm to VSS, so the loop gain is 1001 x 1 MOhm / 1.001 MOhm =
1000. With poles at f1 = 1 kHz and f2 = f1 sqrt(1000^2 / 2 - 1) = 707.106 kHz
the gain falls through 1 at f2, with a phase margin of
135 - atan(707.106) = 45.081 degrees. A gain of 0.5 never reaches 1 and a
gain of -1001 is positive feedback, and neither prints a figure.

## The start-up ramps

`startup_standin_*.spice` hold the same inner nets, branches 2 to 8 at
10 uA, and a branch 1 of known shape in time, for the start-up benches'
t95 and end figures. The fast ramp reaches 1.8 V in 100 ns and crosses
1.62 V at 90 ns; the slow one reaches it in 1 ms and crosses 1.62 V at
900 us.

| Stand-in | Branch 1 | start_fast reads | start_slow reads |
|---|---|---|---|
| `startup_standin_rc.spice` | 10 uA times v(n) / 1.8 V, n the supply through 20 kOhm onto 1 nF (tau 20 us) | t95 59.857 us, 3 tau after the ramp less 90 ns | t95 70.0 us, the RC's lag of tau after 0.95 of the ramp; 0 at 1.62 V |
| `startup_standin_dip.spice` | up to 20 uA at 10 us, down to 5 uA at 40 us, up to 10 uA at 60 us | t95 57.91 us, the late upward crossing of 9.5 uA at 58 us, not the first at 4.75 us nor the falling one at 31 us | - |
| `startup_standin_overshoot.spice` | up to 30 uA at 2 us, back to 10 uA at 100 us from above | t95 0.5433 us, the one upward crossing at 0.6333 us | - |
| `startup_standin_above.spice` | 10 uA from 50 ns | t95 0, above before the supply reaches 1.62 V | - |
| `startup_standin_stuck.spice` | -15 pA, a core stuck at zero | t95 0, end -23 pA with the output's 8 pA shunt current | - |
| `startup_standin_rails.spice` | 10 uA, X at 2.2 V | no figure, a net beyond the rails | - |

`startup_no_msu.patch` is a deliberate test bug for `tests/startup.test`: it
takes the start-up device Msu out of a copy of the reference's netlist.

## Supply rejection and Monte Carlo

| Stand-in | Branches | The bench reads |
|---|---|---|
| `benches_standin_psrr_rising.spice` | branch 1 10 uA times v(n) / 0.9 V, n the tap of 10 kOhm over 10 kOhm from the supply with 318.31 pF to VSS (a pole at 100 kHz) | psrr: 0.556 per volt times the pole, 5.1059 dB at 1 kHz and 25.1487 dB at 1 MHz |
| `benches_standin_psrr_falling.spice` | branch 1 10 uA times (2 - v(n) / 0.9 V), the same tap | psrr: the same, 5.1059 and 25.1487 dB |
| `benches_standin_good.spice` | branch 1 moves 1 % per volt of supply | psrr: 40 dB at both |
| `benches_standin_mc_spread.spice` | 10, 10.1, 9.9, 10.2, 9.8, 10, 10.05 and 9.95 uA | mc: sigma sqrt(0.105 / 7) / 0.9650 = 0.126917 uA, 1.26917 % of the 10 uA mean |
| `benches_standin_mc_missing.spice` | branch 8 open, the others 10 uA | mc: no figure, a branch under half the mean |
