# isldsm: second-order delta-sigma modulator with trimmed subthreshold inverter amplifiers

isldsm is a hard macro for a digital hearing-aid SoC on IHP SG13G2: a second-order, single-bit,
switched-capacitor delta-sigma modulator for a 10 kHz audio band, clocked at 2.56 MHz (OSR 128).
Its two integrators use fully differential inverter amplifiers whose source PMOS and tail NMOS sit
in subthreshold; the tail is a 5-bit binary array on an always-on base, set once by a production
trim at 1.2 V and 27 C and held over 1.08-1.32 V and 0-70 C. A subthreshold beta-multiplier biases
the amplifiers' replica inverters, so the held current follows a resistor and not the supply.

This landing is the whole modulator on transistors (schematic) at the typical corner, with a bench
behind every transistor row of the specification. Not built yet: the real-number model and its
agreement run, the control logic and its flow, the drawn amp1 (see signoff/pending).

## Block diagram

```
  VREFP VREFN VCM                 isldsm_bias (IB1 IB2 IB3)          CODE4..0 (static)
     |    |    |                      |        |        |                 |
INP -+--[ isldsm_int1 ]--x1--[ isldsm_int2 ]--x2--[ isldsm_comp ]--+--> BIT
INN -+   Cs1 0.75p, Ci1 1.875p    Cs2x 0.4p, Cs2d 0.32p,  preamp -> StrongARM
         amp1 (0.4)               Ci2 0.5p, amp2 (0.8, 0.64)   -> SR latch
          ^ DAC                    ^ DAC                           |
          +------------------------+------[ isldsm_dac ]<----------+   EA/EB only in PH2D
CLK --[ isldsm_clkgen ]--> PH1 PH1D PH2 PH2D (+ complements), CKC      RST: reset, CMFB preset
```

Loop: x1[n+1] = x1[n] + 0.4 (u[n] - v[n]); x2[n+1] = x2[n] + 0.8 x1[n] - 0.64 v[n];
v[n] = sign(x2[n]). Full scale 0.5 V peak differential, set by the bench references.

Amplifier (isldsm_amp1; isldsm_amp2 is the same at half the size): each input drives an NMOS with
a cascode (the lv NMOS has a poor Early voltage) and, through a level-shift capacitor refreshed each
cycle, a PMOS: split N/P gate bias, so source and tail keep about 100 mV at every corner. Replica
branches on the bias core's current give VBN (tail gates), VICM (input common mode), VCASN, VPG and
VBP (the CMFB's reference). A switched-capacitor CMFB drives the source PMOS; RST presets it.

## Results (schematic; each figure with its bench, corner and run)

| figure | value | limit | bench, corner | run |
|---|---|---|---|---|
| function_typical: track_err_fs (sinc2(32) error, 288 cycles, 2.07 kHz at -6 dBFS) | 0.00198 FS | <= 0.02 | mod, tt (code 16) | signoff sim mod --corner tt, 2026-12-23 |
| function: track_err_fs, trim held | 0.0019 / 0.00196 / 0.00219 / 0.00209 FS | <= 0.02 | mod, ss_cold / ff_hot / sf_hot / fs_cold (codes 25 / 9 / 17 / 15) | signoff sim mod at each corner, 2026-12-23 |
| power_uw (VDDA 17.38, VDDD 2.61, references 0.86, clock 0.003) | 20.86 uW | <= 25 | mod, tt | signoff sim mod --corner tt, 2026-12-23 |
| x1 / x2 peaks (differential, peak to peak) | 1.143 / 0.865 Vpp at tt; 1.105 / 0.966 at ss_cold; 1.143 / 0.850 at ff_hot | (R5: against the swing) | mod, each corner | signoff sim mod at each corner, 2026-12-23 |
| held-code VDDA current over 1.08-1.32 V, 0-70 C, against trimmed | 0.847-1.217 at tt; 0.836-1.234 worst (ss_cold) | 0.75-1.35 (project row) | mod, each corner | signoff sim mod at each corner, 2026-12-23 |
| amp1_gain_db, at output common mode | 47.87 dB tt; 46.54 ss_cold; 44.01 ff_hot | >= 38 | amp, staircase | signoff run (first, stopped) amp at tt; signoff sim amp at ss_cold, ff_hot, 2026-12-23 |
| amp1_swing_vpp, at 6 dB gain loss | 1.14 Vpp tt; 1.09 ss_cold; 1.29 ff_hot | >= 0.9 at ss_cold | amp, staircase | as above |
| amp1 / amp2 differential phase margin (integrating phase) | 88.8 / 91.5 deg tt; 90.3 / 92.3 ss_cold; 88.3 / 91.3 ff_hot | >= 60 | amp (stab), .ac with step-response check (no overshoot: >= 76 deg, agree = 1) | as above |
| amp1 / amp2 common-mode phase margin | 109.7 / 98.4 deg tt; 130.7 / 103.8 ss_cold; 107.6 / 100.5 ff_hot | >= 45 | amp (stab) | as above |
| int1_residual_pct after a 1.5 FS step (R1) | 0.0101 % tt; 0.0689 % ss_cold; 0.0056 % ff_hot | <= 0.1 (project row) | amp | as above |
| trim: code and iana_err_pct at 1.2 V, 27 C | tt codes 16-17, err 0.01-1.16 %; ss_cold codes 22-28, err <= 0.83 %, spread -11.9 % at code 16 | <= 10 % | trim, 4 mismatch samples | signoff run (first, stopped), trim samples at tt and ss_cold, 2026-12-23 |
| noise vin_uvrms, 20 Hz-10 kHz (estimate: kT/C 14.17, amp1 in band 16.60, amp1 sampled 9.12, int2 and comparator 3.85 uV) | 23.97 uV | <= 25 | noise, tt at 70 C | signoff sim noise --corner tt, 2026-12-23 |
| startup settle_us (worse of a 2 us ramp and the bias core released from its zero-current state) | 13.40 us tt; 14.57 ss_cold; 14.96 fs_cold | <= 20 | startup | make startup CORNER=tt; signoff sim startup at ss_cold, fs_cold, 2026-12-23 |
| bias core alone, settle_us | 3.25 us ss_cold | <= 10 (project row) | bias_startup (leaf bench) | signoff sim bias_startup --corner ss_cold, 2026-12-23 |
| sndr, agreement, logic and flow rows | not built yet |  |  | signoff/pending |

Figures come from the schematic (xschem leaves netlisted with junction areas and estimated wire
loads); none comes from the model or an extracted layout yet. Noise is an estimate from .noise and
the capacitors' kT/C, not a transient noise run (ngspice has no periodic noise analysis).

## Set up and run on a fresh machine

Needs: ngspice 45, xschem, tclsh 8.6, GNU make, the IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2, and
`signoff`, the project's sign-off command (a required tool: `signoff help`). .ci/run installs the
Debian packages it uses and checks the rest.

    make sim CORNER=tt      # run: the whole modulator, 288 cycles, 2.07 kHz at -6 dBFS; bitstream in build/sim/
    make test               # test: netlists from source, leaf benches at tt, script checks

CORNER takes a corner of the limits (tt, ss_cold, ff_hot, sf_hot, fs_cold) or a process name for
its corner (ss for ss_cold, and so on); any other name stops with an error that lists them. Other
jobs: `make trim CORNER=ss` (the production trim: code, current, spread, held currents),
`make amp`, `make noise`, `make startup`, `make leaf`, `make signoff`; `make model`, `make layout`
and `make flow` say that their parts are not built yet.

## Sign-off

`signoff run signoff/isldsm.toml` is the sign-off of this project; .ci/run runs it on every
configuration in signoff/. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows not met
and parts not built yet, which CI prints.

## Files

xschem/ leaf schematics; spice/ the hand-written levels above them (isldsm_int1, isldsm_int2,
isldsm_comp, isldsm_core); benches/ decks (benches/leaf/ one per leaf, startup.sp); tcl/ product
scripts (spice.tcl runs ngspice, corner.tcl reads the corners from the limits, trim.tcl is the
production trim, mod.tcl, amp.tcl, stab.tcl, noise.tcl); tools/netlist.sh; signoff/ (isldsm.toml,
the locked limits' copy, pending); tests/ (run.tcl, faults/); doc/design_review.rst; notes/ (one
note per design failure, and the review table notes/review.md).
