# model: Icarus 13 refused the first parameter reader

## Failure
The first isldsm_model did not compile in Icarus 13 (`iverilog -g2012`): "sorry: unpacked array
parameters are not supported yet" for the list of term names, and "sorry: Subroutine ports with
unpacked dimensions are not yet supported" for the table lookups, which took the table as an
argument. With those moved, a bad value in the parameter file was reported as `'' is not a number`
and a run with a missing file printed "set_word(vvp_vector4_t) not implemented for
17vvp_darray_string": `$sscanf` into the elements of a string array (`word[0]`..`word[3]`) writes
nothing in Icarus.

## Cause
Icarus 13 lacks those three SystemVerilog features. Verilator accepts all of them, so a lint run
alone would not have shown it.

## Fix
Term names come from a function with a case statement, the tables are module arrays indexed by
amplifier (AMP1, AMP2) or axis (START, STEP), and each line is split into scalar strings
(word0..word3). The model's tests (model/test_model.tcl) run a bad file of each kind and check
the message, so a reader that swallows a value fails there.
