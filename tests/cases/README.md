# tests/cases/

Inputs the project wrote for its tests: stand-in subcircuits of ideal parts for
the bench arithmetic (`mirror_standin.spice`, read by `tclsh tests/bench.test`)
and a garbled subcircuit for the subcircuit audit of `tests/mirror.test`.
