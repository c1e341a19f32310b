Design review table
===================

This table holds one row for each finding of every design review of the plan
("andbias: architecture", section 5). These are the plan's own review, the
review of the first change and the review of release 2's work orders, all in
"andbias: design review of the plan", the second review of the plan, and the
cases of issues 6, 13, 14, 15, 16, 17, 18 and 22. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.

A row says a finding is covered only where that test or run is part of
``make test`` and passes there. Otherwise it says "not yet" and names the part
that will cover it by its row in ``signoff/pending``, which holds every such
part until it is built and meets its rows. "Partly" says which part of a
finding ``make test`` covers now and names the rest by its row.

We rate severity as a circuit designer rates the failing case.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - severity
     - failing case
   * - high
     - It breaks the reference's function or a locked row. The row cannot be
       met as planned, or it passes on a broken circuit.
   * - medium
     - It costs margin or time.
   * - low
     - It is a bookkeeping or wording fault.

Figures in a finding are those of the review that found it, from that review's
own runs, or those the issue reports.


The plan's review
-----------------

The findings of "andbias: design review of the plan", sections "Ordinary
operation" (O), "Budgets" (B) and "Limits, errors and mode changes" (L).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - O1
     - The OTA cannot hold PB. At 1.98 V and 125 C, at every corner, PB must sit
       near VDD - Vsg, 1.08 to 1.12 V with a main device at Vdsat 0.1 V. A
       PMOS-input OTA with its inputs near Vbe cannot drive its output that
       high. With its output held there it needed -61 to -132 mV of input
       difference at tt and up to -297 mV at ff, against a dVbe of 72 mV. Even
       at 27 C its offset moved by 3.7 mV between 1.8 and 1.98 V, about 2.7 %
       of the current, over the specification's line limit.
     - high
     - The OTA drives the gate of the NMOS Mdrv, whose drain current through
       the PMOS diode Mpb sets PB. A folded cascode OTA is the alternative
       ("andbias: architecture", section 2).
     - Partly. ``make sizing`` (``iref/sizing.tcl``) sizes Mdrv and Mpb and
       prints at each corner, at 1.62 and 1.98 V and at -40, 27 and 125 C the
       OTA output's margins against its range (least 0.049 V, fs, 1.62 V,
       125 C) and Mdrv's Vds margin (least 0.372 V), at commit 653adb6.
       ``tests/sizing.test`` fails a margin just under zero and reruns the
       sizing. The schematic ``iref/iref.sch`` holds Mdrv and Mpb, and on it
       line (0.10 % at the most) and core_current are met at every corner,
       supply and temperature in ``signoff run signoff/iref.toml`` at commit
       92efe7b, pinned to 2 cores.
   * - O2
     - The cascode gate PC hung from ground. Compliance at 1.62 V with the
       output at 1.3 V. A PMOS diode fed from PB can only hang from VSS, so PC
       tracked ground. The output source's drain moved from 1.66 V (ss, -40 C,
       above VDD) to 0.88 V (ff, 125 C) against a window of about 1.40 to
       1.52 V.
     - high
     - PC = VDD - Vsg of a pfet_01v8_lvt diode Mpc fed by an NMOS copy of the
       core current, as in section 3.10 of the dissertation "Design of a
       receiver for wireless data transmission at 60 GHz".
     - Partly. ``make sizing`` at commit 653adb6 sizes Mpc and Msk and
       prints Msk's Vds margin (least 0.577 V) and the main devices' Vsd
       (0.23 to 0.36 V over every corner, supply and temperature). The
       schematic ``iref/iref.sch`` draws PC from Mpc and Msk, and the
       compliance row is met on it at every corner, 1.62 and 1.98 V and -40,
       27 and 125 C in ``signoff run signoff/iref.toml`` at commit 92efe7b.
       The drawing is covered. The sweep cell
       ``cascode_array`` draws the cascodes with the lvt diode Mpc and passes
       DRC, LVS and extraction in ``signoff run signoff/primitives.toml``.
   * - O3
     - The PNP row measured the model, not the layout. Any W0p68L0p68 array.
       On an ideal pair the locked row's window as first written (52.7 to
       54.8 mV) read 56.7 mV for W0p68L0p68 and 54.42 mV for W3p40L3p40,
       0.38 mV from its edge. The
       kit's ideality and low-level currents set the figure, not the wiring.
       Also ``mult`` does not multiply the kit's PNP, only ``m`` does.
     - high
     - The locked row now compares each array's dVbe with a pair of the same
       kit unit at m = 1 and m = 8 in the bench, within 0.5 mV. A 1:7 array
       reads about 3.5 mV low. The SPICE writer writes ``m=``.
     - Covered. Every swept ``andbias::pnparray`` array meets pnp_dvbe at tt,
       ss and ff against the pair in its bench in
       ``signoff run signoff/primitives.toml``, and a 1:7 stand-in reads
       3.60 mV low in ``tests/bench.test``. Every subcircuit writes
       multiplicity as ``m=`` (``tests/spice.test``, ``tests/mirror.test``,
       ``tests/pnparray.test``), and LVS of every swept cell passes on it in
       ``signoff run signoff/primitives.toml``.
   * - O4
     - The schematic-only stage against the locked open list. In release 2 the
       reference has ``layout = ""``. Its drc, lvs, pex, lef, rebuilt and
       faults checks do not apply then, so their locked rows stand stale and
       fail the run until they are dropped.
     - low
     - Drop those rows while they do not apply and put them back when the
       layout exists. ``layout = ""`` keeps the schematic's figures in the
       spec check. The finding assumed that a dropped row cannot come back.
       That is false, since a row of the locked list can be put back.
     - Not yet. ``signoff/iref.toml`` with ``layout = ""`` comes with
       ``release2:schematic``. The rule stands in the notes of the
       ``signoff/`` folder.
   * - O5
     - The cascode array would short its outputs. A ``mirror -cascode`` with
       separate sources and drains in one common diffusion lets neighbouring
       fingers of different branches share a strip, which shorts IOUTk to
       IOUTj.
     - high
     - Fingers share diffusion only where they share a net. The cascode array
       is drawn by ``andbias::mosarray`` with a D, G and S net for each device
       (S2 below).
     - Covered. ``andbias::mosarray`` shares a diffusion strip only between
       fingers whose strip nets are equal (``tests/mosarray.test``). The sweep
       cell ``cascode_array`` has four cascodes, each with its own source and
       drain, and Mpc. It passes LVS with every output a separate port in
       ``signoff run signoff/primitives.toml``.
   * - B1
     - PC out of its window, the fault of O2 seen from the budget. The main
       device's Vsd must stay between about 0.17 and 0.42 V for the compliance
       row, and 0.14 V gave 1.1 to 1.8 %. A pfet_01v8 diode needs more than the
       supply at W 1/L 4 and misses the lvt cascode's Vth shift by about 0.12 V
       at fs and sf.
     - high
     - An lvt diode drawn in the cascode array. W 5/L 1 gave 0.24 to 0.40 V at
       tt, fs and sf from -40 to 125 C. The sizing script prints that Vsd
       everywhere, and the compliance bench runs on the schematic at fs and
       sf, 1.62 V, before layout.
     - Partly. In ``make sizing`` at commit 653adb6 the main devices' Vsd,
       Mpc's Vsg less the cascodes', stays 0.23 to 0.36 V at every corner,
       supply and temperature, 0.057 V inside the window at each end. The
       drawn reference reads lower (row I15.5), and the compliance row is met
       on the schematic in ``signoff run signoff/iref.toml`` at commit
       92efe7b.
   * - B2
     - Core current over the limit at ff. With the OTA tail, the bias branches
       and the start-up sense each a full 10 uA copy, the core draws 51 to
       61 uA at tt and 60 to 72 uA at ff (res_xhigh_po at 2000 +- 300
       ohm/sq), against the specification's 60 uA.
     - high
     - Helper branches take 1 to 2 units against k units for the core and the
       outputs. The budget is 40 uA at tt, printed by the sizing script at
       every corner.
     - Partly. ``make sizing`` at commit 653adb6 prints 30.5 uA at tt,
       1.8 V, 27 C and at most 41.1 uA anywhere, with the tail, Mpb and the
       copy at 1, 4 and 2 units against 10 for the core devices and outputs.
       The row itself is ``iref:spec:core_current``.
   * - B3
     - The OTA input stack at 1.62 V. Drift at 1.62 V and line at -40 C, sf.
       Vbe reaches 0.89 V (W0p68L0p68, 5 uA, -40 C), which leaves the OTA's
       tail 0.13 to 0.19 V with a wide input pair and nothing with a narrow
       one.
     - high
     - The sizing script checks this stack at sf, -40 C, 1.62 V. The remedies
       are a wide lvt pair, W3p40L3p40 units, or inputs from equal taps of
       R2a and R2b.
     - Partly. ``make sizing`` at commit 653adb6 prints the stack at sf,
       -40 C, 1.62 V: 0.068 V of tail margin, with W3p40L3p40 units and an
       lvt pair of W 25, L 2 um. On the schematic the line row is met at
       every corner and at -40, 27 and 125 C, and drift at 1.62 V is the
       kit view's miss of C1 (``signoff run signoff/iref.toml`` at commit
       92efe7b). Drawing side done: the wide lvt pair is
       the sweep cell ``diffpair_lvt_ota_input`` (W/L 200 per device), clean
       in drc, lvs, pex and the layout check, with diffpair_balance met in
       ``signoff run signoff/primitives.toml``.
   * - B4
     - CI would have no layouts. On a fresh clone ``build/`` is absent, since
       it is never committed, and ``make test`` did not generate.
     - medium
     - ``make test`` generates the sweep, the bench decks, the xschem
       netlists, the reference layout and its LEF before ``signoff run``. CI
       time counts the generation.
     - Covered. ``make test`` (``tests/all.tcl``) runs ``make generate``
       before ``signoff run``, and CI runs ``make test`` (through
       ``.ci/run``) on a fresh clone.
   * - B5
     - Faults doubled the simulation count. The planned faults re-ran
       branch_sigma (151 runs) and both start-up rows (60 transients) for
       catches that a single op run gives.
     - medium
     - The doubled width and the shorted R1 unit are caught by iout_nominal,
       the open start-up gate by startup_fast_settled and lvs. Since t95 reads
       0 in a stuck state, a settled row always stands beside it. The
       Verilog-A check reads signoff's values instead of re-running the
       transistor level. C1 later showed that a shorted R1 unit may escape
       iout_nominal.
     - Not yet. ``release3:fault:mirror_double_width``,
       ``release3:fault:divider_unit_short`` and
       ``release3:fault:startup_gate_open``, each naming its cheapest row, and
       ``release4:model_check`` for the Verilog-A check.
   * - L1
     - The PNP row against the kit's W0p68L0p68 unit, the fault of O3 at every
       corner. The pair read 56.70, 56.71 and 56.68 mV at tt, ss and ff
       against that window of 52.7 to 54.8 mV. The model's nf is 1.028 and its
       re 219 ohm.
     - high
     - The row compares with an in-bench pair of the same unit, as in O3. The
       sizing uses the model's dVbe (54.4 mV for W3p40L3p40), not the ideal
       53.75 mV.
     - Covered for the row, as O3, and for the sizing: ``make sizing``
       reads the model's dVbe from ``iref/tables/pnp_dvbe.tsv`` (54.4 mV for
       W3p40L3p40 at 1 uA, 27 C, tt), never the ideal value.
   * - L2
     - The cascode bias window, the fault of O2 and B1. With the diode hung
       from VSS, Vsg(diode) + Vsg(cascode) spanned 0.47 to 1.53 V over corners
       and temperatures. With the diode referenced to VDD and sunk by NMOS of
       the same type at 1:10, the split ran 0.148 to 0.213 V.
     - high
     - As O2. The NMOS sink Msk is in the NMOS array and in the current
       budget.
     - Partly. Msk is sized and in the current budget of ``make sizing``
       (commit 653adb6). The schematic is ``release2:schematic``.
   * - L3
     - Rows named to catch faults that they would miss. In an idealised core,
       R1 of 8 units with one shorted moved drift only from 0.23 % to 3.31 %,
       under the specification's 4 %, while the current rose 6.2 %. The open
       start-up gate leaves a trace near 0, where t95 reads 0 and passes.
     - high
     - The shorted unit is caught by iout_nominal. R1 is a few units, about
       ten or fewer, chosen for value and matching, and drift is named as well
       only if it catches. The open gate is caught by startup_fast_settled and
       lvs. Benches set rshunt of 1e11 ohm or more.
     - Not yet, ``release3:fault:divider_unit_short`` and
       ``release3:fault:startup_gate_open``.
   * - L4
     - DC benches can land on a wrong equilibrium and pass. At -40 C an op
       with nodesets gave 5.31 uA, with the PNPs nearly off and the current
       about Vbe/R2, where the settled state is 11.59 uA. The start-up's sense
       sees current and releases. The relative rows (line, compliance) and the
       max-only core_current could pass on it, and so would a settled floor of
       5 uA.
     - high
     - DC benches take their state from a ramp transient or continue from the
       settled 27 C point, and print no figure below a mean of 7 uA. A test
       seeds the wrong state. The locked settled rows now have a 7 uA floor.
     - Partly. The op, temp, line and comp benches (``iref/benches``) take
       their state from a supply ramp from every node at 0 V, seed each later
       point from the one before, and print no figure where R1 holds under
       20 mV or the mean branch current is under 7 uA at 27 C
       (``tests/benches.test`` on stand-ins just past each bound).
       ``tests/wrongstate.test`` runs the op bench on patched copies of the
       drawn reference at tt, -40 C: the R2-only state (R2b = R2a, an offset
       of the stuck sign, a 1 ms ramp) prints nothing, the other sign prints,
       and a zero state forced by tying the main PMOS gates to VDD prints
       nothing. Seeded at zero with the start-up held off, the drawn
       reference leaves by itself. The mc and psrr benches are
       ``release2:bench:mc`` and ``release2:bench:psrr``.
   * - L5
     - A well-shielded bus gives no number. Three metal-2 lines with grounded
       metal 1 and metal 3, extracted with "c", have no L1-L2 capacitor. The
       victim sits at exactly 0 V, ``db()`` printed nothing and the run gave
       no value.
     - high
     - The bench prints ``20 log10(max(|v|, 1e-12))`` and says why. An
       unshielded two-line case, run by a test outside the sweep, shows that
       the bench sees coupling where it exists.
     - Covered. Every swept bus reads the floor, -240 dB, at tt, ss and ff in
       the sign-off run. In ``tests/biasbus.test`` buses of bare lines drawn
       by ``andbias::biasbus`` and extracted with "c" read the hand estimate
       within 1 dB (-45.65 dB for 100 um at 0.3 um), and a shielded one reads
       the floor. ``tests/bench.test`` checks the floor and the ratio on
       stand-ins of known coupling.

Beside these, the review noted that no milestone could be cut as a release
before all were done, since the locked open list holds later work. It was not
counted as a finding. The plan now calls releases milestones, and the open list
shows each one's distance ("andbias: architecture", section 6).


Review of the first change
--------------------------

The findings of "andbias: design review of the plan", section "Review of the
first change", with the severities given there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - C1
     - ngspice applies no temperature coefficient to the resistor body. Drift
       at every corner. The kit's res_xhigh_po body is a behavioural resistor
       whose model carries tc1 = -2.47e-3 /K and tc2 = 2.7e-6, and ngspice
       drops both (the open kit issue "ngspice does not apply tc1, tc2 to
       resistors with equation for r"). A W 0.35, L 10 resistor read 73.52,
       73.52 and 73.49 kOhm at -40, 27 and 125 C. A core sized for the card
       read 37.6 % drift in ngspice and 3.0 % with the card's TC. One sized
       for a flat resistor read 4.6 % and 49 %.
     - high
     - We size for the card, that is for silicon. Every temperature figure is
       measured twice, as signoff simulates the kit and with the card's TC
       applied by an own check on a copy of the kit's resistor model patched
       at build time. A row that only the flat-resistor figure misses stays
       open as 'tool:' with both figures, and the design is never resized to
       the flat resistor. The patched copy must replace the kit's include,
       because ngspice ignores a later definition of the same subcircuit. The
       review's trial of the patch read the kit's value at 25 C, and 1.171 and
       0.780 of it at -40 and 125 C, where the card's formula gives 1.172 and
       0.780 ("andbias: architecture", section 2).
     - Partly. ``make card`` (``iref/card.tcl``) writes the patched copy
       from the installed kit, with the card's own tc1 and tc2 expressions.
       ``tests/card.test`` shows it equal to the kit at 25 C, equal to the
       card's formula within 1e-7 at -40 and 125 C at res low and high, and
       a resistor reading the card's value at 125 C through a copy of the
       kit's model lines with the copy in place of the kit's file.
       ``make sizing`` sizes for the card and prints drift both ways at
       commit 653adb6: 2.16 to 3.33 % in the card view, 39.8 to 40.0 % in
       the kit view. ``release2:bench:temp`` gives the benches' figures both
       ways; the 'tool:' rows come with it.
       With the PTAT share near 8 % a shorted unit of R1 moves the current
       only about 1.1 %, inside iout_nominal's window, so
       ``release3:fault:divider_unit_short`` plants a shorted unit in each of
       R1, R2a and R2b. A miss is listed, never hidden by resizing.
   * - C2
     - The start-up release rule could not be built. Start-up settled rows at
       -40 and 125 C, every corner. No single node separates the R2-only state
       from the correct one, since A stuck at -40 C (0.73 V) sits above A
       correct at 125 C (0.55 V). A fixed release current has a 1.33:1 window
       against a 1.35:1 sheet-resistance spread. The study stopped at 12 uA
       while ff with res = low operates near 12.1 uA.
     - high
     - R2b is drawn a few percent below R2a, or the OTA takes unequal taps, so
       that the R2-only region always drives the current up. R1 and R2 are
       re-derived with it, and a current-copy start-up releases between about
       2.5 and 6 uA. A comparator across R1 is the alternative. The release
       study sweeps the forced current to 15 uA ("andbias: architecture",
       section 2).
     - Partly. ``make sizing`` at commit 653adb6 derives R1, R2a and R2b as
       26, 20 and 19 units with the imbalance in its equations and sizes a
       resistive pull-up for a release at 4.5 uA. The start-up study
       (``iref/startup_study.tcl``, ``make startup``, "Start-up of the
       reference") forces the core's current from 0 to 15 uA at every
       corner, -40, 27 and 125 C and both supply limits, in both resistor
       views, with 30 mismatch samples at the three points of least drive.
       Without mismatch the OTA drives the core up everywhere between the
       release (1.7 to 4.8 uA) and the correct state, by 9.2 mV at the
       least. With mismatch one sample of 90 drives it down at 8.17 uA,
       above its release at 1.98 uA (kit view, ss, -40 C, 1.62 V), so the
       current-copy release is not enough (row I17.1). The study runs in
       ``tests/startup.test`` as the listed miss
       ``tests:startup.test:study-drawn``; the start-up that holds on until
       R1 carries its correct voltage is issue 23's. Both ramp benches meet
       their rows at every corner (``signoff run signoff/iref.toml``). On the
       drawing side, R1, R2a and R2b as one matched block with R2b below
       R2a are the sweep cells ``divider_w0p35_l1_r1_r2a_r2b``,
       ``divider_w0p69_l2_r1_r2a_r2b`` and ``divider_w0p35_l10_r1_r2a_r2b``
       (ratio {8 20 19}, separate), which meet divider_ratio in
       ``signoff run signoff/primitives.toml``.
   * - C3
     - The main-array rule contradicted the primitives. "At least two units"
       still allowed two odd counts, which no point-symmetric placement can
       centre, and half-width units cannot be drawn by an array of identical
       unit fingers.
     - medium
     - Every device of the main array has an even unit count except at most
       one. Helpers that need no matching go in a small array of their own
       ("andbias: architecture", sections 2 and 4).
     - Partly. ``iref/sizes.tcl`` (``make sizing``, commit 653adb6) gives
       every main-array device 10 units and puts the helpers Mtail, Mpb and
       the copy (1, 4 and 2 units) in an array of their own. Open:
       ``release3:layout`` for the main PMOS array. On the drawing side, the
       sweep's 13-device set now has the plan's shape,
       {4 4 2 2 2 4 4 4 4 4 4 4 4}, with every device centred
       (``tests/mirror.test``), and ``andbias::mirror`` names in its notes
       each device it cannot centre (``tests/mirror.test``, on a set with three
       single units).
   * - C4
     - Lengths above the model bins. L 25 um would pass a check of L's minimum
       and stop ngspice with no valid model, which voids every figure of the
       deck. The library as landed already refused L 1e9 um with the bins'
       range named.
     - low
     - W and L are checked against the model bins ("andbias: architecture",
       section 3), with a refusal test at L 20.25 um.
     - Covered. The bins' look-up is tested in ``tests/bins.test``, and a W
       below the narrowest bin is refused in ``tests/mirror.test``. The
       refusal of L 20.25 um, just past the bins, is the test of I6.5.


Review of release 2's work orders
---------------------------------

The findings of "andbias: design review of the plan", section "Review of
release 2's work orders", with the severities given there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - W1
     - The 7 uA floor refused a correct core at ss, 125 C. In signoff's view
       the core reads 6.59 uA there, so op, line and comp would print no
       figure and core_current, line and compliance would fail, while the
       card view reads 8.69 uA.
     - high
     - The locked header judges a wrong equilibrium by the voltage across R1
       (under 20 mV) at the point measured, and the 7 uA floor only at 27 C.
       The settled start-up rows keep their floor; where only the kit view
       misses them they stand as 'tool:' rows.
     - Partly. The op, line and comp benches judge a state by R1's voltage
       at each point and the 7 uA floor only at 27 C, and on the schematic
       they print at ss, 125 C (the op bench 6.69 uA in the kit view, a
       stretch miss of abs_current) in ``signoff run signoff/iref.toml`` at
       commit 92efe7b; ``tests/benches.test`` prints at 6.5 uA at 125 C and
       refuses it at 27 C. The settled start-up rows are
       ``release2:bench:start_fast`` and ``release2:bench:start_slow``.
   * - W2
     - The schematic stage hid regressions or turned CI red, depending on
       which of ``iref:spec`` and ``iref:spec:ROW`` the open list held.
     - high
     - The check-level ``iref:spec`` leaves the open list at the schematic
       stage, every ``iref:spec:ROW`` stays until the layout exists, and
       ``iref:spec:ROW/schematic`` is listed only for a miss.
     - Covered. ``signoff/iref.toml`` reads the schematic (``layout = ""``);
       ``iref:spec`` left the open list, every ``iref:spec:ROW`` stays, and
       only ``iref:spec:drift/schematic`` is listed for a miss, as a 'tool:'
       row with both figures. A row the schematic misses without a listing
       fails ``make test``.
   * - W3
     - CI would pass its hour on 2 cores, at 9 to 10 s of model loading per
       ngspice run.
     - high
     - Measure a fast and a slow ramp and the per-run cost on the schematic
       before the start-up rows are added, ramps at a 0.5 us maximum step,
       DC states by continuation, own sample counts sized to what is left.
     - Partly. ``doc/reports/iref-budget.md`` records the runs and times of
       the schematic's sign-off on 2 cores, a fast and a slow ramp at a
       0.5 us maximum step, and the projection for the start-up and Monte
       Carlo rows. An ngspice start with the kit's models takes about 0.3 s
       here, not 10 s. The start-up and Monte Carlo benches are
       ``release2:bench:start_fast``, ``release2:bench:start_slow`` and
       ``release2:bench:mc``.
   * - W4
     - A 'tool:' row can never stand at a release, since signoff allows a
       pending row at a release only where its row carries ``out_of_reach``,
       which the project cannot add to a locked row. Kit-view drift reads 37
       to 40 % at all 15 points.
     - high
     - The sizing records three attempts with both views, sized for the
       card, for the flat resistor, and the best joint sizing. Where they
       show a row out of reach in the kit view, the lock carries them in
       that row's ``out_of_reach`` at its next review.
     - Covered for the attempts. ``make sizing`` prints them at every corner
       and ``doc/iref_sizing.md`` records them (commit 653adb6): sized for
       the card, worst drift 3.33 % card view and 40.00 % kit view; for the
       flat resistor 47.83 % and 0.43 %; the best joint sizing 22.75 % and
       22.56 %. No sizing meets the drift row in both views. Carrying them
       into ``out_of_reach`` is the lock's.
   * - W5
     - The wrong-state test seeded a state the circuit no longer holds: with
       R2b 5 % below R2a the core left a seeded 5.0 uA by itself.
     - medium
     - Seed all nodes at 0 V with the start-up held off, and the R2-only
       state only on a patched copy with R2b = R2a and an offset of the
       stuck sign.
     - Covered by ``tests/wrongstate.test``, as L4: every node at 0 V with
       the start-up held off, the R2-only state on a patched copy with
       R2b = R2a and an offset of the stuck sign. The first leaves by itself
       in the drawn reference, so the zero state is also forced, and the
       bench prints nothing there.

Second review of the plan
-------------------------

Two cases, read from the plan and not simulated. S1 and S2 are its cases 1 and
2, as ``signoff/pending`` calls them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - S1
     - Cold start-up stuck below PNP turn-on with ordinary mismatch. While the
       PNPs are off, nodes A and B both sit at I x R2, and the OTA sees only
       its offset and the M1/M2 mismatch. Of the wrong sign, that holds the
       loop near the R2-only current, and a start-up that senses a copy of
       that current has already let go. The start-up rows run without
       mismatch, and the Monte Carlo bench only at 27 C, 1.8 V.
     - high
     - The start-up stays active until the PNPs conduct. It senses PNP
       current, or releases only above the largest R2-only current at every
       corner. Both ramp benches run mismatch samples at -40 C and at 1.62 and
       1.98 V. C2 sets how the release is built.
     - Partly. Both ramp benches run 10 mismatch samples at ss and sf, at
       -40 C and at 1.62 and 1.98 V, as the project's rows
       ``startup_fast_mismatch`` and ``startup_slow_mismatch`` with their
       settled rows in ``signoff run signoff/iref.toml``, and every sample
       settles above 7 uA within 20 us; a run of 100 samples of each is in
       "Start-up of the reference". The ramps do not reach the stuck state,
       since the loop capacitor starts the core on a ramp (review X1). The
       start-up study shows the case itself: with mismatch the OTA can drive
       the core down above the release (row I17.1), so the start-up must stay
       on until the PNPs conduct, which is issue 23's, as listed in
       ``tests:startup.test:study-drawn``.
   * - S2
     - The mirror primitive cannot draw the cascode array or the OTA load with
       Mdrv. A plain mirror ties every source and every gate. A stacked
       ``-cascode`` mirror would repeat the main devices and could not mix
       pfet_01v8 and pfet_01v8_lvt.
     - medium
     - ``andbias::mosarray`` takes a D, G and S net for each device. It draws
       the cascode array and the NMOS array with Mdrv. The main devices stay
       pfet_01v8 in the main mirror array, the cascodes and Mpc pfet_01v8_lvt
       in their own array ("andbias: architecture", sections 3 and 4).
     - Covered for the drawing. The sweep draws both forms. ``cascode_array``
       (pfet_01v8_lvt) has M1C..M4C on gate PC, each with its own source
       X1..X4 and drain OUT1..OUT4, and the diode MPC. ``ota_load_mdrv``
       (nfet_01v8) has the load pair on X1 and MDRV with its own gate OTAOUT.
       Both pass DRC, LVS and extraction in ``signoff run
       signoff/primitives.toml``, and ``tests/sweep.test`` keeps them in the
       sweep. The reference's arrays come with ``release3:layout``.


Review of release 3's work orders
---------------------------------

The findings of "andbias: design review of the plan", section "Review of
release 3's work orders", that the schematic's benches reach. X2 to X5 belong
to the layout and come with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - X1
     - The open start-up gate passes every start-up row: the loop capacitor
       from X to VDD starts the core on a ramp without Msu. Only a restart
       from a held zero state separates them.
     - high
     - The restart bench (``iref/benches/restart.sch``) and the four locked
       restart rows; a start-up that meets them with the capacitor at VSS
       is issue 23's.
     - Partly. The restart bench runs in ``signoff run
       signoff/iref.toml`` and misses its rows as the review found: after
       200 us the core still sits at 2.0 to 3.3 uA at ss, sf and tt at
       1.62 V, and 28 of the 50 cold mismatch samples stay under 7 uA; the
       rows stand in ``signoff/pending`` with these figures.
       ``tests/startup.test`` holds the core without Msu as the listed miss
       ``no-startup-device-fast``; its stand-in tests are in
       ``tests/benches.test``.
   * - X6
     - The loop capacitor carried the supply to Mdrv's gate: 26.7 dB at
       1 kHz and -15.6 dB at 1 MHz at tt, 27 C.
     - high
     - The capacitor returns to VSS in issue 23.
     - Partly. The psrr bench reads 26.72 dB and -15.61 dB at tt, 25.79 dB
       at the worst (ss) and -16.33 dB (ff), as the review found (row
       I18.1).


Issue 6
-------

Mirrors that the library drew wrong or accepted off the grid, and a bench deck
that let one cell's fault move the others' figures. Each row names the sweep
cells and tests that come with its fix. The note in section 3 of
"andbias: architecture" on the off-grid L of 0.502 um and on W 0.425/L 0.355
names the cases of rows I6.4 and I6.1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I6.1
     - nfet_01v8, W 0.425, L 0.355, ratio {1 3}, 1 row, drawn with DRC errors
       of npc.2, li.1 and li.6 and two gates left unconnected in LVS. The gate
       contact column sat at the gate's centre, which falls on a half-grid
       point when L is an odd number of 5 nm steps. Magic rounded the two
       edges of the poly contact, local interconnect and mcon apart, so the
       cut came out 0.165 um wide. Magic's CIF output then made no contact
       square, with no cut and no NPC, and the gate was left open. The npc.2
       error had a second cause. At L 0.355 um the NPC that Magic grows
       around two neighbouring poly contacts stood 0.265 um apart, and
       Magic's bridging of such gaps, which closed 0.26 um at L 0.35 um,
       left this one open.
     - high
     - The gate contact column is placed on the grid, and the drawing layer
       refuses any rectangle edge off the 5 nm grid instead of rounding it.
       A strip shared by two fingers is widened where needed so that their
       NPC keeps npc.2 (0.27 um) with licon.15 around each contact, which
       no longer relies on Magic's bridging.
     - Covered. The sweep cell ``mirror_n_w0p425_l0p355_1_3`` and the
       size grid (every L from 0.35 to 0.40 um by every W from 0.42 to
       0.47 um in 5 nm steps, for each device type, 363 mirrors in 33
       tiles ``grid_TYPE_lL``) pass drc, lvs, pex and
       mirror_ratio in ``signoff run signoff/primitives.toml`` (the
       primitives report).
       ``tests/mirror.test`` refuses a rectangle edge half a step off the
       grid and draws thirteen irregular sizes with no error in Magic's
       DRC.
   * - I6.2
     - pfet_01v8_lvt, W 0.875, L 0.665, ratio {3 1 2}, 2 rows, drawn with a
       DRC error of li.1 and one gate unconnected. That output read -50 %.
     - high
     - As I6.1, which has the same cause.
     - Covered. The sweep cell ``mirror_lvt_w0p875_l0p665_3_1_2`` passes
       drc, lvs, pex and mirror_ratio, beside the size-grid cells of I6.1.
   * - I6.3
     - nfet_01v8, W 3.82, L 3.425, ratio {8 2 6 4 6 4 3}, 2 rows, drawn with
       DRC errors of li.1 and li.6 and two gates unconnected.
     - high
     - As I6.1, which has the same cause.
     - Covered. The sweep cell ``mirror_n_w3p82_l3p425_7dev`` passes drc,
       lvs, pex and mirror_ratio, beside the size-grid cells of I6.1.
   * - I6.4
     - nfet_01v8, W 1.0, L 0.502, ratio {1 2}, accepted off the grid and drawn
       as fingers of 0.500 and 0.505 um. mirror_ratio read -2.2 % at tt and
       -2.5 % at ff, and LVS passed inside its tolerance. The ratio error of
       2 % went unreported.
     - high
     - Every size off the 5 nm grid is refused with an error naming the
       parameter and the grid.
     - Covered. Tests in ``tests/mirror.test``, L 0.500 and 0.505 um drawn,
       0.501, 0.502 and 0.504 um refused. The sweep cell ``mirror_n_w1_l0p505_1_2`` draws the
       nearest on-grid size.
   * - I6.5
     - nfet_01v8, W 1.001, L 0.5, accepted. The subcircuit says W 1.001 um,
       the layout draws 1.000 um, and LVS passed.
     - medium
     - As I6.4. A length just past the model bins, L 20.25 um, is refused as
       well.
     - Covered. Tests in ``tests/mirror.test``, W 1.000 and 1.005 um drawn,
       1.001 and 1.004 um refused, L 20.25 um refused with l_um named. The sweep cell
       ``mirror_n_w1p005_l0p5_1_2``.
   * - I6.6
     - A floating gate in one cell of the mirror bench deck made ngspice's op
       fall back to a transient op. That moved the eleven good cells' figures
       by up to 11 % and changed their sign between corners, so a good cell
       could fail or pass on another cell's fault.
     - high
     - Bench decks set rshunt = 1e11 ohm ("andbias: architecture",
       section 3).
     - Covered. A test in ``tests/bench.test`` runs the deck with a
       hand-written broken cell (``tests/cases/``) beside good ones and shows that the good cells'
       figures move by less than 0.01 %.


Issue 13
--------

The primitive sign-off took too long for a machine of two cores, and the
changes that shortened it found two faults of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I13.1
     - A clean-clone ``.ci/run`` of 43d8767 took 1336 s pinned to two cores,
       most of it in ``signoff run signoff/primitives.toml``. The size grid's
       363 cells, each its own cell, cost a tool start in every check, and the
       reference's sign-off still has to fit in the same hour.
     - medium
     - The size grid is one tile per device type: ``andbias::tile`` places
       the 121 mirrors of each type whole, each with its own ring and ports,
       at rule spacing in one cell. No size leaves the grid.
     - Partly. ``tests/tile.test`` reads the sizes each tile holds from its
       layout and compares them with the grid, and fails a copy with a member
       taken out or placed twice. The times before and after are in the
       primitives report: on two cores the sign-off run went from 1226 s to
       1059 s (DRC, LVS and extraction much shorter), short of the issue's
       target of 650 s. The mirror bench's three runs take about 300 s each,
       and most of that is ngspice expanding the kit's transistor
       subcircuits, which takes longer per transistor the more a deck holds
       (100, 400, 800 and 1,452 pfet instances in one deck took 1.5, 5.5, 19
       and 70 s); tiling does not change the count. Issue 22 found the
       cause elsewhere (rows I22.1 and I22.2).
   * - I13.2
     - ngspice 45 reads a node named like a ``.param`` (``vdd``) as that
       parameter, ``{vdd}``, from the 100th node of a subcircuit instance on,
       and leaves that node floating. In the first tiled run the sources of
       the later pfet members floated near 1.2 V, and mirror_ratio read
       +6.1 % on ``grid_p_w0p46_l0p355`` at tt (the first sign-off run of
       the tiled sweep, on the tree that became 3312f06).
     - high
     - The mirror deck gives every tile its supply through ``vdd_tile``,
       joined to ``vdd`` by a 0 V source.
     - Covered. ``tests/bench.test`` runs a stand-in tile of 25 pfet members
       (125 ports) whose copies hold only with their sources on the supply;
       it fails with the deck's net named ``vdd``.
   * - I13.3
     - The layout check refused a cell with subcells: Magic 8.3 writes two
       spaces in a ``use`` line, which its reader did not take. Given a
       relative path, it also looked for the subcells from its own work
       folder.
     - medium
     - The reader takes the line as Magic writes it, and the subcells' folder
       is named before the check changes folder.
     - Covered. ``tests/check.test`` reads such a line and checks a tile
       named by a relative path; ``make check`` judges every array of the
       size grid's tiles.


Issue 14
--------

Pairs, dividers and a mirror that a new user tried outside the sweep, and
what the work on them found besides. Figures are at tt after RC extraction
unless a row says otherwise. The issue's figures are its own; the others come
from ``signoff run`` on small configurations that held only the cells named,
and where a row names a sweep cell, from the sweep's sign-off run of the
commit it names. Rows I14.1 to I14.5 were drawn by the library as it stood
between commits 3312f06 and 9f06c90; the fixes of rows I14.6 and I14.7 were
tried between 1bcf306 and e79abd1, and their last figures are from the
drawing of e79abd1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I14.1
     - pfet_01v8_lvt, W 6.335, L 1.65, 8 fingers on 4 rows read
       diffpair_balance +0.286 % (+0.290 % at ss). A row of ABBA groups is
       its own reverse, so reversing the odd rows left every row alike, and
       the row's end fingers of M1 shared their source strips with the
       dummies while those of M2 did not. One row read +0.075 %, two
       +0.145 %, and W 100 um on one row +0.498 %.
     - high
     - Each odd row is the row below with M1 and M2 exchanged, and the
       pair's dummies stand in diffusion islands of their own, so that every
       source strip lies between an M1 and an M2 finger. The same pairs read
       +0.000 % on 2 and 4 rows and -0.0004 % on one row.
     - Covered. The sweep's pairs ``diffpair_{n,p,lvt}_w6p335_l1p65_f8_r{2,4}``
       and ``diffpair_lvt_w26p6_l1p65_f2_r1`` pass diffpair_balance in
       ``signoff run signoff/primitives.toml`` (run of e79abd1); ``tests/diffpair.test``
       holds the exchanged rows.
   * - I14.2
     - Fingers wider than about 26.6 um drew a pair or a mirror whose
       diffusion lies 15 um or more from a tap: Magic's DRC refused
       pfet_01v8_lvt W 50 um for LU.3.
     - high
     - The array refuses ``w_um`` past the width that keeps every diffusion
       nearer than LU.2 (LU.3 in an n-well) to a tap band or the ring, and
       names that width for the array asked for.
     - Covered. ``tests/diffpair.test`` refuses W 26.605 um just past the
       bound and draws 26.6 um, and refuses an nfet pair of W 50 um for
       LU.2; ``tests/mosarray.test`` checks the distance against a hand
       calculation; ``diffpair_lvt_w26p6_l1p65_f2_r1`` passes drc in
       the sign-off run of e79abd1.
   * - I14.3
     - Dividers of low-resistance units, about 0.7 kOhm: W 5.73, L 1.96,
       {2 4 11 11 14} on 8 rows, separate, read +0.273 % on tap 1; W 1.41,
       L 0.525, {2 4 10} on 5 rows read +0.186 %. The string's current runs
       along the metal 3 spines between the rows of the units it joins, and
       a spine of 0.41 um as tall as the array held about 1 % of a unit.
     - high
     - Spines are drawn wide enough that one as tall as the array holds at
       most 0.2 % of a unit. A divider that would need spines wider than
       20 um is refused, naming the shortest unit that fits. This bound is
       the library's, set to keep the cell's width in reason, not a limit
       of the physics.
     - Covered. The sweep's ``divider_w5p73_l1p96_2_4_11_11_14_r8_separate``,
       ``divider_w1p41_l0p525_2_4_10_r5`` and
       ``divider_w5p73_l0p51_2_4_10_r8`` pass divider_ratio in the run
       of e79abd1;
       ``tests/divider.test`` refuses the divider just past the spine bound
       and draws the bound.
   * - I14.4
     - Found while fixing I14.3: W 5.73, L 0.51, {1 1 2} on 4 rows,
       separate, read -0.42 % at tt with the wide spines (-0.18 % with the
       old ones). Each head's track runs to its own net's spine, and the
       chain's spine order left one segment's heads farther right, on
       average, than another's.
     - high
     - Separate segments took their spines in pairs mirrored about the
       middle, so that every segment's heads lay as far right on average;
       the same divider read -0.003 % at ff. Superseded by the fix of
       I14.6, which needs no such order.
     - Covered. The sweep's ``divider_w5p73_l0p51_1_1_2_r4_separate``
       passes divider_ratio (+0.005 % at ss in the run of e79abd1).
   * - I14.6
     - Found by fourteen random separate dividers of W 2.85 and 5.73 um and
       L 0.51 to 2 um (seed 7), after the fixes above: W 5.73, L 0.62,
       {1 1 6} on 2 rows read +0.90 % at ff; L 1.03, {3 5 6} on 1 row
       +0.20 %; L 1.83, {5 2 1 2 1} on 1 row -0.13 %. The old drawing read
       +0.80, +0.17 and -0.10 %. A segment of an odd count cannot be
       centred, so its one unit off the middle has tracks half a column
       pitch longer or shorter than the others', about 1 % of a unit of
       0.2 kOhm. A batch of 24 random dividers (seed 21) found a series
       divider missing too: W 5.73, L 0.895, {3 3 4 3} on 7 rows, +0.110 %
       at ff.
     - high
     - Each unit's top head runs to its node's spine right of the array and
       its bottom head to its node's spine on the left, a metal 4 strap
       joins each node's two spines, and a port stands at the middle of its
       strap. Both groups of spines follow the string's order, so every
       unit's tracks and strap halves add up to the same length whatever
       its column, and the top and bottom tracks take mirror slots, so its
       metal 1 does too. The three dividers read +0.006, +0.010 and
       +0.020 % at ff, and the 24 dividers of seed 21 all pass (worst
       +0.045 % at ff, W 1.41, L 1.315, {1 11 3 1 4} on 8 rows). Nine
       dividers of one-unit and long segments on 8 rows read at most
       +0.042 % at ff. What is left is the run along a spine
       from a track to its strap, which the spine width bounds (row I14.3):
       a share of 0.4 % read +0.084 %, 0.2 % +0.048 % and 0.1 % +0.029 %
       for W 2.85, L 0.51, {1 14} on 8 rows.
     - Covered. The three dividers, a series {1 3} of W 5.73, L 0.51 on
       one row and that {1 14} on 8 rows are in the sweep and pass
       divider_ratio in the run of e79abd1 (worst +0.048 % at ff, the
       {1 14}); ``tests/divider.test`` checks that every unit's two
       spines lie equally far apart in four dividers, and that a unit
       whose spines lie farther apart is told apart.
   * - I14.7
     - Found by the fix of I14.6: the second group of spines widens every
       divider. The sweep's dividers take 1.13 to 1.86 times the area they
       took in the run of 9f06c90; the reference's sets {8 20 19} of
       W 0.35 um take 8233 um2 at L 1 um (4747 before) and 12788 um2 at
       L 10 um (7373 before).
     - medium
     - None yet. For units of high resistance the old drawing's error was
       small (about 0.02 % for the sets above), so a divider could take
       spines on one side where the library's estimate of that error is
       well under the row. Left for the sizing of the reference's divider,
       where its area counts against the reference's area goal.
     - Not yet. The areas are in the report of the run of e79abd1.
   * - I14.5
     - A mirror of {128 128} or {100 101} on one row was refused with
       ``grid: expected 1 to 200 fingers per row``, naming a parameter the
       mirror does not have.
     - low
     - The mirror refuses such rows itself: ``rows`` must leave at most 200
       units in a row, and the message names the least row count.
     - Covered. ``tests/mirror.test``: {100 101} on one row and {128 128}
       on one row refused, {128 128} on two rows and {100 100} on one row
       drawn.

Issue 15
--------

What the sizing of the reference found besides the findings above. Figures are
those of ``make sizing`` at commit 653adb6 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I15.1
     - At ff the ideal core's card-view drift is 3.33 %, and the OTA's
       3-sigma offset of 7.38 mV adds 1.27 % and a 3-sigma M1 to M2
       mismatch of 1.56 % adds 0.32 %: together about 4.9 %, over the 4 %
       limit on silicon. The specification's drift row is simulated without
       mismatch, so signoff would not see it.
     - medium
     - None yet. A larger OTA pair and load lower the offset; a pair of
       L 4 um read 6.69 mV in a trial run of the sizing, at 0.028 V of tail
       margin against 0.068 V.
     - Not yet. Printed by ``make sizing``; the Monte Carlo of
       ``release2:bench:mc`` and the drift bench with mismatch samples are
       where it shows.
   * - I15.2
     - The first-order loop estimate asked for a 108 pF dominant-pole
       capacitor with Mpb at 1 unit and the tail at 2: PB's pole sits at the
       52 pF of PMOS gates that the sigma target sets, about 52 kHz.
     - medium
     - Mpb takes 4 units (its gm raises PB's pole to 204 kHz) and the tail
       1 unit (half the OTA's gm): 13.8 pF. The capacitor is a pfet with its
       gate at the OTA's output and the rest at VDD, since the output sits
       near an NMOS threshold, where an NMOS capacitor would be depleted.
     - Partly. ``make sizing`` sizes it at every corner and temperature;
       the loop-gain bench on the schematic judges it.
   * - I15.3
     - The devices take 12089 um2, 9281 um2 of it the main PMOS array that
       the 0.5 % sigma target sets; with dummies, rings and wiring the
       layout will exceed the 15000 um2 of the stretch area row.
     - low
     - None yet; the stretch row stays listed.
     - Not yet, ``stretch:iref:area``.
   * - I15.4
     - Short lvt PMOS nearly lose their threshold at 125 C: at L 0.5 um the
       tables give Vth 0.20 V at tt and 0.03 V at fs, which took the OTA
       output's margin below zero at fs, 125 C.
     - high
     - The OTA pair is 2 um long; its least output margin is 0.049 V.
     - Covered by ``make sizing`` and ``tests/sizing.test``, which fails a
       negative margin.
   * - I15.5
     - The sizing takes every PMOS's Vsg from diode-connected devices with
       the body on the source, but the cascodes' n-well sits at VDD, about
       0.2 V above their sources. In trial runs outside the repository, a
       plain SPICE netlist written from the sizes of commit 653adb6 and ten
       transients from all nodes at 0 V in the kit view, the main
       devices' Vsd read 0.179 to 0.239 V at ten corner, supply and
       temperature points where the sizing predicted 0.228 to 0.363 V, so
       the low end sits 9 mV inside the 0.17 V bound (ss and sf, -40 C,
       1.62 V).
     - medium
     - None yet. The device tables need Vsg with the source below the body
       for the cascodes, or the sizing must aim Mpc higher by the body
       effect it measures.
     - Not yet. The compliance bench on the schematic measures the real
       Vsd's effect (``iref:spec:compliance``).

Issue 16
--------

What drawing the reference and its benches found. Figures are from the benches
on the schematic at the commits named, run outside signoff with the kit's model
lines unless a row says ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I16.1
     - The loop had 27 degrees of phase margin at tt, 27 C and 10 degrees at
       ss, -40 C, 1.62 V with the sizing's 13.8 pF: the first-order estimate
       left out the loop's gain from X round to the OTA's input (7.25 at tt,
       27 C), so the unity gain sat above PB's pole.
     - high
     - The sizing's loop model holds that gain, a resistor in series with
       the capacitor puts a zero on PB's pole (8 units), and the capacitor
       is the least that keeps the model's unity gain under 1.2 MHz: 23.6 pF.
       The loop bench reads 60.98 degrees at the least (ss, -40 C, 1.62 V).
     - Covered by ``tests/loopcheck.test`` at 30 points, standing in for the
       project's phase_margin row (the 'tool:' row of ``signoff/pending``).
   * - I16.2
     - A supply ramp could run away to a false solution: with Msu of W 1,
       L 1 um the start-up pulled PB to ground and drove milliamperes
       through the core, and under the trapezoidal rule a step put more than
       8 V across a resistor unit, where the kit's res_xhigh_po model turns
       negative. The card view's temp bench at fs, 1.62 V read node A at
       2.68 V, and the loop bench's copy reached -74 kV at B.
     - high
     - Msu is W 0.42, L 4 um, and every bench integrates with Gear. The same
       runs settle at 10.06 uA and 10.00 uA.
     - Covered by ``tests/cardview.test`` and ``tests/loopcheck.test``,
       which run those points, and by the benches' guard, which refuses a
       net beyond the rails.
   * - I16.3
     - A ``dc`` sweep after the transient does not start from the
       transient's state, and a ``dc`` continuation on this block jumped to
       false solutions of the kit's resistor model at some supplies and
       temperatures.
     - medium
     - Each bench seeds an ``op`` per point with ``.nodeset`` values taken
       from the point before, starting from the ramp's end.
     - Covered by ``tests/benches.test`` and the guard.


Issue 17
--------

What the start-up benches and the start-up study found. Figures are from
``signoff run signoff/iref.toml`` and ``make startup`` at the commits named in
"Start-up of the reference", unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I17.1
     - The current-copy start-up lets go where mismatch can still drive the
       core down. In the study, sample 1728 in the kit view at ss, -40 C,
       1.62 V drives down at 8.17 uA, above its release at 1.98 uA and below
       the PNPs' turn-on, so a restart could stick there with R1 under
       20 mV. Without mismatch the least drive above the release is 9.2 mV.
     - high
     - None in this issue. The start-up is to hold on until R1 carries its
       correct voltage (issue 23, "andbias: architecture", section 2,
       restart and the loop capacitor).
     - ``tests/startup.test``, the listed miss
       ``tests:startup.test:study-drawn``.
   * - I17.2
     - A core without Msu starts on a supply ramp: the loop capacitor from XC
       to VDD pulls X up with the supply, so the ramp rows cannot catch a
       missing or open start-up device (review X1).
     - high
     - None in this issue; the capacitor moves to VSS and the start-up is
       redrawn in issue 23.
     - ``tests/startup.test``, the listed miss
       ``tests:startup.test:no-startup-device-fast``.
   * - I17.3
     - Six of 120 ramps of mismatch samples at -40 C (tt and sf) ended on a
       state no circuit holds, with A at -2.5 MV or B at 2.4 V above a 1.62 V
       supply, and printed no figure. The same decks settled at 11.3 to
       11.7 uA with a finer step, a tighter reltol or another gmin.
     - medium
     - The ramp benches integrate with reltol 1e-4 (14 % more time on a slow
       ramp); all 120 samples settle.
     - ``signoff run signoff/iref.toml``, the project's mismatch rows;
       ``tests/benches.test`` checks the option in both decks.
   * - I17.4
     - The own runs of a bench (``iref/benchrun.tcl``) ran ngspice without
       the .spiceinit that signoff gives its runs, whose HSPICE compatibility
       sent one of those mismatch ramps onto another path.
     - medium
     - ``iref::benchrun::run`` writes signoff's .spiceinit into each run
       folder. The study and the device tables keep ngspice's own settings:
       the study's sweep reads the same drive within 0.1 % and runs twelve
       times faster without it.
     - ``tests/cardview.test``, ``tests/loopcheck.test`` and
       ``tests/startup.test`` run through it.
   * - I17.5
     - The settled start-up rows read 6.685 uA at ss, 125 C in the kit view,
       under their 7 uA, because the kit's resistor body is flat in ngspice.
     - medium
     - None, the design is sized for the card (C1). The rows stand as
       'tool:' rows with both figures, and ``iref/cardstart.tcl`` runs both
       ramps there in the card view: 8.779 uA.
     - ``tests/startup.test``, ``cardstart-drawn``.
   * - I17.6
     - The study's first sweep, upward from zero current, stepped at
       ff, 125 C, 1.98 V onto the resistor strings' false solution with B at
       3.35 V, and found no correct state.
     - medium
     - The sweep runs downward from 16.6 uA, and a net beyond the rails in
       any row fails the run.
     - ``tests/startup.test``, ``sweep-rails``.


Issue 18
--------

What the supply rejection and Monte Carlo benches and the guide's plots
found, in ``signoff run signoff/iref.toml`` and ``make guide`` at the commit
named in "The 10 uA bias reference".

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I18.1
     - The supply rejection misses both stretch rows at every corner: 25.79
       to 27.80 dB at 1 kHz against 50 dB and -16.33 to -14.92 dB at 1 MHz
       against 30 dB. The loop capacitor from XC to VDD carries the supply
       to Mdrv's gate (review X6).
     - medium
     - None in this issue; the capacitor moves to VSS in issue 23, which
       measures the rows before and after.
     - ``signoff run signoff/iref.toml`` prints the stretch rows; the
       ``stretch:iref:psrr_1k`` and ``stretch:iref:psrr_1m`` rows of
       ``signoff/pending``.
   * - I18.2
     - On the fast supply ramp branch 1 carries about 400 uA for 13 us at
       sf, -40 C, 1.62 V before it settles at 11.5 uA, and about 500 uA
       for under 2 us at tt, 27 C, 1.8 V: the loop capacitor pulls X up with
       the supply, Mdrv pulls PB to ground and every branch, the client's
       eight bias nodes among them, carries forty times its current. The
       ramp rows judge only the end of the window and t95, so none of them
       sees it.
     - medium
     - None in this issue. The capacitor's move to VSS and the start-up of
       issue 23 change the surge, and issue 23 asks for the largest current
       the start-up can force at each corner.
     - Not yet. The guide's waveform (``make guide``) shows it.


Issue 22
--------

Where the sign-off and the test suites spent their time. Figures are from
``signoff run signoff/primitives.toml`` pinned to two cores with ``taskset``,
before at commit 3ea4d9c and after at commit 1a9ba23, two runs each on a
shared machine whose runs of one build differed by up to 160 s, and from the
clean-clone runs that "CI times" records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - I22.1
     - Every member of a tile stands on the tile's one p-substrate, and
       Magic's resistance extraction treats the empty substrate between
       members as a resistive sheet (243.7 Ohm from one ring to its
       neighbour in a tile of two), so the rings of all members become one
       mesh. The nfet tile of 121 mirrors held 103,917 resistors on B among
       1,974 nodes, and the pfet tiles hang 1,452 capacitors on one
       substrate node; the mirror bench took 164 to 255 s a corner. Separate
       ring ports cannot help, since one substrate makes the rings one net.
     - medium
     - The size grid is 33 tiles of 11 mirrors, one for each device type and
       L, and ``andbias::tile`` refuses more than 16 members. Every one of the
       363 mirrors stays in DRC, LVS, the layout check and the mirror row.
     - Covered. ``tests/tile.test`` draws 16 members and refuses 17, and
       checks that each type's tiles hold its whole grid once; the sign-off
       run went from 674 and 834 s to 436 and 473 s, the mirror bench from
       164 to 255 s a corner to 31 to 43 s, and the worst mirror_ratio stayed
       +0.391 % (grid_p at L 0.355, W 0.47, ff), every figure within
       1.8e-7 % of before.
   * - I22.2
     - Each of the mirror deck's 401 measures looked its currents up among
       about 45,000 vectors of the operating point: 40 to 51 s a corner.
     - low
     - The deck saves only the currents its measures read, a save line per
       mirror before the operating point; the figures are the same to the
       last digit printed.
     - ``tests/bench.test`` checks the save lines stand before ``op``.
   * - I22.3
     - The card view's drift check ran its fifteen points one after another,
       and the start-up study's workers waited on full pipes while the
       parent read another worker's.
     - low
     - One fan-out of runs over two workers, read as lines arrive, serves the
       loop check, the drift check and the study.
     - ``tests/cardview.test`` (117 to 49 s), ``tests/loopcheck.test`` and
       ``tests/startup.test`` run through it.

