# isldsm_model: real-number model of the modulator

isldsm_model is the loop of the architecture in real-number SystemVerilog, one clock a step, in
full scale (FS = 0.5 V peak differential):

    x1[n+1] = x1[n] + 0.4 (u[n] - v[n])
    x2[n+1] = x2[n] + 0.8 x1[n] - 0.64 v[n]
    v[n]    = sign(x2[n])

Each non-ideality is one term, read from a parameter file at the start of the run. A term that
the file does not give, or that the file switches off, is absent, and with every term absent the
model's bitstream is the equations' bit for bit. It runs in Icarus 13 (`iverilog -g2012`) and
lints clean with `verilator --lint-only -Wall`; 65,536 points take about 7 s in Icarus.

## Running it

    tclsh model/run.tcl [PARAMS]        # ideal loop, then PARAMS; spectrum figures and DC means
    python3 tools/spectrum.py BITS      # figures of one bitstream file (one 0/1 a line)
    tclsh model/test_model.tcl          # the model's tests
    python3 tools/test_spectrum.py      # the spectrum tool's tests

The run script compiles the model and its testbench into build/model, runs a -6 dBFS tone at
bin 53 of 65,536 (2070.3125 Hz) after 256 cycles of settling, and the DC inputs +FS/4 and -FS/4
(32 cycles of settling, then the mean of 256 bits, each from reset). It prints the ideal loop's
figures with the prefix ideal_, then those of PARAMS, and stops with exit status 1 if a compile,
a run or the spectrum fails. The testbench can also be run alone:

    vvp -n build/model/tb_isldsm_model.vvp +mode=sine +points=65536 +bin=53 +amp=0.5 +settle=256 +out=FILE [+params=PARAMS] [+code=16]
    vvp -n build/model/tb_isldsm_model.vvp +mode=dc +level=0.25 [+out=FILE] [+params=PARAMS]

| port | type | meaning |
|---|---|---|
| clk | logic | one loop step at each rising edge |
| rst | logic | synchronous, active high: states and the memory term to zero |
| code[4:0] | logic | trim code; must equal the parameter file's `code` if it gives one |
| u | real | input in FS, sampled at the rising edge |
| bit_out | logic | v[n] (1 for +FS), valid after the edge |

## Parameter file

One term a line, `name value ...`, with `#` comments. Volts are differential. A term may be
switched off by a line `off name`, so that one file serves a run with and without it. An unknown
name, a value that is not a number, a wrong count of values, a term given twice, a settling table
that is not a full grid, a value out of range, a missing file or a code that differs from the
code port stops the run with a message.

| term | values | what it does | source |
|---|---|---|---|
| code | code | trim code the tables were made at | trim bench |
| gain1, gain2 | A (dB) | summing-node error -x/A: leak and gain error of each integrator | amp bench: amp1_gain_db, amp2_gain_db |
| gaintable1, gaintable2 | x (V), A (dB), a row a point, x rising, at most 256 rows | error beyond -x/A(0) from the incremental gain against the output, integrated | amp bench: staircase of each amplifier |
| memory1 | pole, weight (mV/V) | m[n] = pole m[n-1] - weight dx1[n], added to int1's error | amp bench: level-shift memory (design review, E3) |
| swing1, swing2 | low, high (V) | each integrator's state clipped | amp bench: swing_lo_v, swing_hi_v; swing2_lo_v, swing2_hi_v |
| settle1 | start (V), step (V), residue (%) | int1's step shortened by the residue, bilinear over a grid of starts and steps | amp bench: int1 steps (R1, E2) |
| noise_ktc, noise_refresh, noise_amp | in-band rms at the input (uV) | Gaussian samples added to u, each its own draw | noise bench: kTC_int1_uv, refresh_uv, amplifier terms |
| offset, hysteresis | mV at x2 | comparator threshold offset - hysteresis v[n-1] / 2 | comparator bench |

The integrators' charge transfer with a summing-node error e is
x[n+1] = x[n] + step + (1 + Cs/Ci) e[n+1] - e[n], with Cs/Ci the sum of the integrator's
coefficients (1.4 for int1, 2.44 for int2); e[n+1] depends on x[n+1], and three fixed-point
passes solve it (each 1/A closer, so A below about 30 dB wants more). The settling residue is
taken as lost to the integrator, the charge that Cs1 still holds when it opens.

Noise is white: an in-band rms r becomes r sqrt(fs / (2 (10 kHz - 20 Hz))) per sample, drawn
by xorshift64* and Box-Muller from the fixed seed NOISE_SEED (1729). The amplifiers' 1/f noise
and the refresh's low-pass are thus spread flat; only their in-band power is kept.

tests/cases/model holds the example files below and, in bad/, a parameter file for each error.

## Spectrum

tools/spectrum.py maps the bits to +-1 FS, applies a periodic 7-term Blackman-Harris window
(sidelobes below -180 dB) and sums powers of the 65,536-point FFT. Band: 20 Hz to 10 kHz, bins
1..256 at 39.0625 Hz. The signal is the 15 bins around the largest in-band bin (or `--bin`); a
coherent tone fills 13 of them. Noise and distortion are the band's bins outside the DC lobe
(bins 0..7) and the signal's, scaled to the whole band at their mean density. THD sums the
lobes of the in-band harmonics, noise included, so it is an upper bound. SFDR is the signal's
bin over the largest other counted bin, whose number it prints. It prints name = value lines
(points, band_bins, signal_bin, signal_hz, signal_dbfs, harmonic_bins, sndr_db, sfdr_db,
sfdr_bin, thd_db, mean_fs) and stops with exit status 1 on a missing, empty, short, long or
garbled file.

## Figures

Model, `tclsh model/run.tcl [PARAMS]` on commit 2252ba2, 65,536 points, -6 dBFS at bin 53,
256 cycles of settling; DC means over 256 bits after 32.

| parameter file | SNDR (dB) | SFDR (dB) | THD (dB) | signal (dBFS) | mean at +FS/4, -FS/4 |
|---|---|---|---|---|---|
| none (ideal loop) | 84.16 | 93.36 | -91.83 | -6.020 | 0.2500, -0.2500 |
| gain44: 44 dB on both amplifiers | 84.50 | 93.62 | -92.10 | -6.065 | 0.2500, -0.2500 |
| swing: both states clipped at +-0.525 V | 73.59 | 87.68 | -82.44 | -6.021 | 0.2500, -0.2500 |
| noise20: 20 uV rms at the input | 77.90 | 92.18 | -85.24 | -6.020 | 0.2500, -0.2422 |
| combined: the three above | 73.35 | 87.89 | -80.52 | -6.065 | 0.2500, -0.2500 |
| all_terms: every term, tt-like values, test-shape gain tables | 75.28 | 87.05 | -84.57 | -6.046 | 0.2422, -0.2500 |

With 20 uV of noise the expected figure is 77.8 dB (78.9 dB from the noise, 84.2 dB from the
loop). The ideal figure depends on where the record starts: 83.3 to 85.6 dB over settling of
0 to 4096 cycles and two sine phases, so one record reads a term's effect to about +-1 dB. A
clip at the 6 dB-loss swing (1.05 Vpp, amp1's and amp2's at sf_hot in CI's run on d791a3c) costs
about 10 dB against the ideal loop's x1 peaks of 1.08 Vpp: a hard clip at that point is
pessimistic, since the amplifier still has half its gain there, and the gain table is the term
for it. The clip belongs at the amplifier's saturation.

## Not built yet

The corner's parameter file from CI's block results (`make model CORNER=c`), the gain table and
the memory term printed by the amp bench, the int1 step table over three starts, the
comparator's offset and hysteresis from a mismatch run, the agreement bench with the transistors,
and per-corner capacitor ratios.
