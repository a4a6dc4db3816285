# Layout flow: a clean DRC run read as unfinished

## Failure
The first `make layout` stopped after the DRC step with "DRC did not finish", on a drawing that the
deck had passed (its log: no DRC violations).

## Cause
layout/flow.sh looked for the line "Number of DRC errors" in the main deck's log; run_drc.py prints
that line only for the maximal rule set, and only when the deck reports errors.

## Fix
The flow checks that both logs (main and sg13g2_maximal) end with their "completed in" line, and
counts the violations as the items of the deck's report (lyrdb).
