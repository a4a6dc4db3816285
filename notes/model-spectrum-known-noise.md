# spectrum: a tone in Gaussian noise cannot give a known SNDR within 0.1 dB

## Failure
The first test of the spectrum tool put a -6 dBFS tone at bin 53 into white Gaussian noise and
compared the SNDR with the noise's known power. Over 30 seeds (65,536 points, 7-term
Blackman-Harris) the tool's figure scattered 0.57 dB rms about the analytic value, and 0.46 dB rms
about the in-band power of the same noise record taken from its unwindowed DFT. Noise with a flat
magnitude and random phases in every band bin scattered 0.44 dB rms. No tolerance of 0.1 dB holds.

## Cause
The band holds 256 bins, of which 234 are counted (bins 1..7 are the DC lobe and 46..60 the
tone's). Each windowed bin is a chi-square variable with two degrees of freedom, and the window
(ENBW 2.63 bins) correlates neighbours, so the sum has about 89 independent terms: a relative
spread near 10 %, 0.45 dB. It is the estimate's own statistics, not a fault of the tool.

## Fix
The 0.1 dB test uses noise of known density that does not fluctuate: 13 tones 15 bins apart
(each coherent tone fills exactly 13 bins under this window, so their lobes never overlap), all
in counted bins. Its in-band power is exact, and the tool's answer matches it to rounding (2e-13 dB). The Gaussian
test stays as a check of the normalisation against physical noise, at 1.5 dB (three times the
spread). A factor of 2 in the tone's amplitude (6.02 dB), a window left out or with its signs
lost is caught by the 0.1 dB test with a tone half a bin off (tools/test_spectrum.py).
