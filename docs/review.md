# Review table

For each finding of the plan's design review ("andbias: design review of the
plan"), the test or run of this repository that covers it, or "not yet" with
the part that will. A row says "covered" only where that test or run exists
and passes in `make test`; the open list (`signoff/pending`) holds every part
named under "not yet".

| id | finding | covered by |
|---|---|---|
| O1 | The OTA cannot hold PB | not yet: the release 2 sizing script (`release2:sizing`) prints every headroom margin at each corner, supply and temperature, with a test that fails on a negative one |
| O2 | The cascode gate PC hung from ground | not yet: release 2 schematic and sizing (`release2:schematic`, `release2:sizing`). Drawing side done: the cascode array with its lvt diode MPC is the sweep cell `cascode_array` (DRC, LVS, extraction in `signoff run signoff/primitives.toml`) |
| O3 | The PNP row measured the model, not the layout; `mult` does not multiply | not yet for the PNP row: `andbias::pnparray` and its bench (`release1:pnparray`, `primitives:spec:pnp_dvbe`). The `m=` half: every subcircuit writes multiplicity as `m=` (`tests/spice.test`, `tests/mirror.test`), and LVS of every swept cell passes on it |
| O4 | Schematic-only stage against the locked open list | not yet: `signoff/iref.toml` with `layout = ""` in release 2 (`release2:schematic`); the rule (drop drc, lvs, pex, lef, rebuilt, faults rows while not applicable, put them back when the layout exists) stands in `signoff/README.md` |
| O5 | The cascode array would short its outputs | covered: `andbias::mosarray` shares a diffusion strip only between fingers whose strip nets are equal (`tests/mosarray.test`); the sweep cell `cascode_array` (four cascodes, each with its own source and drain, and MPC) passes LVS with every output a separate port in `signoff run signoff/primitives.toml` |
| B1 | PC out of its window | not yet: release 2 sizing script and compliance bench at fs, sf, 1.62 V (`release2:sizing`, `release2:bench:comp`) |
| B2 | Core current over 60 uA at ff | not yet: release 2 sizing budget and the `core_current` row (`release2:sizing`, `iref:spec:core_current`) |
| B3 | The OTA input stack at 1.62 V | not yet: release 2 sizing script (`release2:sizing`) |
| B4 | CI would have no layouts | covered: `make test` (tests/all.tcl) runs `make generate` before `signoff run`; `.ci/run` runs it on a fresh clone with `build/` absent |
| B5 | Faults doubled the simulation count | not yet: release 3 faults (`release3:fault:*`), each naming the cheapest row |
| L1 | PNP row against the kit's W0p68L0p68 unit | not yet: `andbias::pnparray` bench with an in-bench pair of the same kit unit (`release1:pnparray`, `primitives:spec:pnp_dvbe`) |
| L2 | Cascode bias window | not yet: release 2 sizing and schematic (`release2:sizing`, `release2:schematic`) |
| L3 | Rows named to catch faults that they would miss | not yet: release 3 faults (`release3:fault:divider_unit_short`, `release3:fault:startup_gate_open`) |
| L4 | DC benches can land on a wrong equilibrium and pass | not yet: release 2 DC benches with the 7 uA floor and a seeded wrong-state test (`release2:bench:op` and the other DC benches) |
| L5 | A well-shielded bus gives no number | not yet: `andbias::biasbus` and its bench (`release1:biasbus`, `primitives:spec:bus_isolation`) |

## Second review of the plan (cases read from the plan, not simulated)

| case | what held | state |
|---|---|---|
| 1. Cold start-up stuck below PNP turn-on with ordinary mismatch | Held for the plan: while the PNPs are off, nodes A and B both sit at I x R2 and the OTA sees only its offset and the M1/M2 mismatch; of the wrong sign it holds the loop near the R2-only current, and a start-up that senses a copy of that current has already let go. The start-up rows run without mismatch and the Monte Carlo bench only at 27 C, 1.8 V. | not built yet. Rule for the start-up (release 2): it stays active until the PNPs conduct (it senses PNP current, or releases only above the largest R2-only current at every corner), and both ramp benches run mismatch samples at -40 C and at 1.62 and 1.98 V. Listed in `signoff/pending` under `release2:schematic`, `release2:bench:start_fast` and `release2:bench:start_slow` |
| 2. The mirror primitive cannot draw the cascode array or the OTA load with Mdrv | Held for the plan: a plain mirror ties every source and every gate, and a stacked `-cascode` mirror would repeat the main devices and could not mix pfet_01v8 and lvt. | fixed: `andbias::mosarray` takes per-device D, G and S nets; the sweep draws both forms: `cascode_array` (pfet_01v8_lvt: M1C..M4C each with its own source X1..X4 and drain OUT1..OUT4 on gate PC, and the diode MPC) and `ota_load_mdrv` (nfet_01v8: the load pair on X1 and MDRV with its own gate OTAOUT). Both pass DRC, LVS and extraction in `signoff run signoff/primitives.toml`; `tests/sweep.test` keeps them in the sweep. Correction to the plan's layout table (release 3): the cascode array and the NMOS array with Mdrv are drawn by `andbias::mosarray`, not by `andbias::mirror -cascode`; the main devices stay pfet_01v8 in the main mirror array, the cascodes and MPC pfet_01v8_lvt in their own array |
