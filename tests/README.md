# tests/

    make test                   # every suite, then generation and the sign-off runs
    tclsh tests/all.tcl -suites # the suites only
    tclsh tests/pattern.test    # one suite (a suite whose first line says "needs: magic" runs in Magic)

`cases/` holds inputs the project wrote; `fixtures/` files taken from elsewhere.
A failing case that stays in is listed in `signoff/pending` as
`tests:FILE:CASE` with its reason; a listed case that passes fails the run.
