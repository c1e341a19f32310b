# docs/

`review.md`: for each finding of the plan's design review, the test or run that
covers it. `reports/`: short reports of sign-off runs, each naming its run;
`reports/primitives.md` is written by `tclsh primitives/report.tcl`.
