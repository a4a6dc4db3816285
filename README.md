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

## Results (schematic)

The table of the sign-off run that .ci/run made on a clean clone on 2026-12-23 (signoff run
signoff/isldsm.toml; its spec/table.md): each row's worst figure over the corners and mismatch
samples that the row names, where it fell, and its range. Benches: amp (gain, swing, phase margins,
int1 residue), trim, noise, mod (function, power, held currents), startup, bias_startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first amplifier DC gain at output common mode, trim held; extracted layout once drawn | at least 38 | 44.01 | dB | ff_hot | 44.01 | 46.542 | met on the schematic |
| first amplifier differential swing at 6 dB gain loss, peak to peak, trim held | at least 0.9 | 1.09 | V | ss_cold | 1.09 | 1.09 | met on the schematic |
| analog supply current after the production trim, from the typical target, at 1.2 V and 27 C, schematic | at most 10 |  | % |  |  |  | not measured |
| input-referred noise 20 Hz to 10 kHz, estimate from kT/C and the amplifier's .noise, schematic | at most 25 | 23.967 | uV | tt temp=70 | 23.967 | 23.967 | met on the schematic |
| model SNDR at -6 dBFS and 2.07 kHz, 65,536 points, trim code held from 1.2 V and 27 C | at least 72 |  | dB |  |  |  | not measured |
| whole modulator on transistors at 1.2 V, clocks and references included | at most 25 | 20.856 | uW | tt | 20.856 | 20.856 | met on the schematic |
| bitstream mean, model against transistors, DC at +-FS/4, 256 cycles after 32 | at most 0.03 |  | FS |  |  |  | not measured |
| sndr_typical | at least 78 |  | dB |  |  |  | not measured (stretch) |
| thd_typical | at most -80 |  | dB |  |  |  | not measured (stretch) |
| whole modulator on transistors, 288 cycles, 2.07 kHz at -6 dBFS: rms error of the sinc2(32)-filtered bitstream against the same filter of the input | at most 0.02 | 0.00198 | FS | tt | 0.00198 | 0.00198 | met on the schematic |
| the same at every corner, trim code held from 1.2 V and 27 C | at most 0.02 | 0.00219 | FS | sf_hot | 0.0019 | 0.00219 | met on the schematic |
| first integrator's differential loop in its integrating phase | at least 60 | 88.28 | deg | ff_hot | 88.28 | 90.3 | met on the schematic |
| first amplifier's common-mode feedback loop | at least 45 | 107.57 | deg | ff_hot | 107.57 | 133.78 | met on the schematic |
| second integrator's differential loop in its integrating phase | at least 60 | 91.3 | deg | ff_hot | 91.3 | 92.29 | met on the schematic |
| second amplifier's common-mode feedback loop | at least 45 | 98.38 | deg | tt | 98.38 | 110.46 | met on the schematic |
| from a supply ramp with clocks running, until both amplifiers' bias and output common modes settle | at most 20 | 17.694 | us | sf_hot | 13.397 | 17.694 | met on the schematic |
| self-checking bench of the logic around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations after the kit's stock OpenROAD flow routes the logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_fast | at least 0 |  | ns |  |  |  | not measured |
| first integrator's residue at the end of PH2 after a 1.5 FS step (design review R1) | at most 0.1 | 0.0689 | % | ss_cold | 0.0056 | 0.0689 | met on the schematic |
| VDDA current with the trim code held over 1.08-1.32 V and 0-70 C, lowest against trimmed (R2) | at least 0.75 | 0.8359 |  | ss_cold | 0.8359 | 0.8562 | met on the schematic |
| VDDA current with the trim code held over 1.08-1.32 V and 0-70 C, highest against trimmed (R2) | at most 1.35 | 1.2337 |  | ss_cold | 1.21 | 1.2337 | met on the schematic |
| the trim search does not end at code 0 or 31 (R3) | at most 0 | 0 |  | tt temp=27 vdd=1.2 vddd=1.2 sample 1 | 0 | 0 | met on the schematic |
| one code step at the chosen code, against the current there (R3) | at most 8 | 2.388 | % | tt temp=27 vdd=1.2 vddd=1.2 sample 1 | 1.748 | 2.388 | met on the schematic |
| the bias core alone starts from a supply ramp and from its forced zero-current state (its share of the start-up row; second design review, case 2) | at most 10 | 3.6368 | us | sf_hot | 2.8502 | 3.6368 | met on the schematic |

The trim row is not measured: one of its 20 runs (ss_cold, mismatch sample 2) stopped in ngspice
(signoff/pending; the other 19 trims end within 0.02-1.27 % of the target, codes 7-27, steps
1.7-2.6 %). Per corner from the same run: trim codes 16 (tt), 25 (ss_cold), 9 (ff_hot), 17
(sf_hot), 15 (fs_cold); x1/x2 peaks 1.143/0.865 Vpp at tt, 1.105/0.966 at ss_cold, 1.143/0.850 at
ff_hot; noise terms at tt, 70 C: kT/C 14.17, amp1 in band 16.60, amp1 sampled 9.12, int2 and
comparator 3.85 uV; power at tt: VDDA 17.38, VDDD 2.61, references 0.86 uW.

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
