# A bench edit that stopped every chip run (CI on a clean clone of fa4b71c)

## Failure
CI on a clean clone of fa4b71c ended SIGNOFF FAIL after 13.5 minutes: every amp, trim, mod,
noise and start-up run printed only "can't read "first": no such variable". The amplifier
configuration and `make test` passed.

## Cause
amp2's staircase gave chip::openloop a parameter `first` (int1 or an ideal x1 source). The same
edit of the input resistors was also made in chip::circuit, the whole chip's bench circuit, which
has no such parameter. The scratch runs of amp::staircase2 went through chip::openloop only, and
no test built chip::circuit's text, so the error first showed under signoff.

## Fix
chip::circuit back to its input resistors (its text is the same as on 9b57ef8); a test group
`decks` in tests/run.tcl builds chip::circuit and chip::openloop with both first stages, and an
unknown first stage (nokit) must stop with an error.
