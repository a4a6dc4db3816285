# model: the ideal loop gives 84.2 dB, not 85 dB

## Failure
The architecture gives about 85 dB SQNR for the ideal loop at -6 dBFS, bin 53, 65,536 points,
7-term Blackman-Harris. The model with every term off gives 84.16 dB (tclsh model/run.tcl,
256 cycles of settling, sine phase 0), bit for bit the same stream as the loop's equations in Tcl.

## Cause
The figure of one record depends on where the record starts. The loop's equations (Python,
tools/spectrum.py) over settling of 0, 64, 256, 1024 and 4096 cycles and sine phases 0 and 1 rad
(two cycles of settling at least) gave 83.34 to 85.62 dB. Against each record's own noise
(v[n] - u[n-2], the STF being z^-2) the tool reads between 0.03 dB low and 0.23 dB high, so the
spread is the loop's, not the estimate's. The tool fills the bins under the tone at the counted
bins' mean density, and near a tone the loop's noise is denser than that.

## Fix
None in the loop. A single record's SNDR carries about +-1 dB of this spread, so a term whose
effect is smaller than that cannot be read from one run (44 dB on both amplifiers gave 84.50 dB,
above the ideal record). A margin to a limit, or a term's effect, is better read from the mean
of a few records with different settling; the run script prints one record.
