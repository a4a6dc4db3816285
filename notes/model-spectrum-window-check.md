# spectrum: a window left out was not caught on the ideal bitstream

## Failure
A test meant to show that a missing window is caught ran the ideal loop's bitstream (bin 53,
-6 dBFS, 65,536 points) through the tool with a rectangular window and expected a figure at
least 10 dB below the windowed one. It gave 84.17 dB against 83.78 dB: the check failed.

## Cause
The tone sits exactly on bin 53, so it does not leak under any window, and the leakage of the
shaped noise from above the band into it through the rectangular window's sidelobes is small at
65,536 points. The windowed and unwindowed figures differ mostly because their estimates of the
same noise differ.

## Fix
The window check uses a tone between bins (53.3), whose rectangular-window leakage fills the band
(17.3 dB against the known 59.85 dB; 9.6 dB with the window's signs lost). The ideal bitstream is
checked against the loop's own noise instead: v[n] - u[n-2] (the STF is z^-2) holds only the
shaped quantisation noise, and the tool's SNDR must come within 0.2 dB of the tone's power over
that noise (84.16 against 84.14 dB with 256 cycles of settling).
