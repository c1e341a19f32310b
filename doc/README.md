# doc/

The project's documents. The plan itself is "andbias: architecture".

| file | what |
|---|---|
| `primitives.md` | the library's guide for a layout designer: each primitive, its parameters and ports, pictures, refusals and the last sign-off figures |
| `iref_sizing.md` | the reference's hand-analysis sizing |
| `iref_startup.md` | the reference's start-up: the ramp benches and the start-up study |
| `pictures/` | pictures of swept cells, drawn by `make pictures` (primitives/pictures.tcl and primitives/picture.py) from the generated layout, and plots of the reference drawn by `iref/plot.tcl` (`make startup`) |
| `design_review.rst` | the review table, one row for each finding of every design review of the plan with its failing case, severity, fix and the test or run that covers it |
| `reports/` | short reports of sign-off runs, each naming its run |
| `reports/primitives.md` | the primitive sweep's report, written by `make report` |

The review table is reStructuredText and renders with docutils:

    rst2html.py doc/design_review.rst > build/design_review.html
