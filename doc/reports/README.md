# doc/reports/

Short reports of sign-off runs, each naming its run (commit and date).
`primitives.md` is generated after a run of the sweep:

    make report    # generate, layout check, a timed sign-off run, then the report

`primitives-times.tsv` records the sign-off time of the sweep on two cores,
one row for each clean-clone run of `bash .ci/run` pinned with `taskset`, so
that a change is measured against the run before it. The report prints it.

"CI times" (`ci-times.md`) records the whole `.ci/run` on clean clones with
the seconds of its parts, and each test suite's seconds run alone.
"Simulation budget of the reference" (`iref-budget.md`) gives the
reference's runs and their cost.

