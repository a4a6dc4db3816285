# The project's review table: findings of the design review and the runs that answer them

Each finding of the design review of the plan (R1-R6) with the run that answers it and its latest
figure. Figures are from the schematic. "CI" is the sign-off run that .ci/run makes on every
landing (signoff run signoff/isldsm.toml); its figures are in build/signoff/isldsm/spec/values.csv
of that run. Rows named here are the project's own rows in signoff/isldsm.toml.

| finding | run that answers it | row | latest figure |
|---|---|---|---|
| R1: int1 cannot finish its charge transfer in PH2 | amp bench: residue at the end of PH2 after a 1.5 FS step (u - v = 0.75 V), against x1 at the end of the next PH1 | int1_residual (<= 0.1 %) | 0.0101 % tt, 0.0689 % ss_cold, 0.0056 % ff_hot (signoff sim amp, 2026-12-23; tt from the first, stopped sign-off run) |
| R2: held-code current collapses at 1.08 V and 0 C | mod bench at each corner (the first sample): trim at 1.2 V, 27 C, then the VDDA current with the code held at 1.08/1.32 V and 0/70 C | held_current_low (>= 0.75), held_current_high (<= 1.35) | 0.847-1.217 tt, 0.836-1.234 ss_cold, 0.856-1.210 ff_hot, 0.846-1.220 sf_hot, 0.848-1.217 fs_cold (signoff sim mod, 2026-12-23) |
| R3: trim range cannot reach the slow and fast corners | trim bench, each corner, 4 mismatch samples: code, saturated or not, step at the code, spread at code 16; mod bench prints each corner's nominal code | trim_range (saturated = 0), trim_step (<= 8 %), trim_current (<= 10 %) | nominal codes 16 tt, 25 ss_cold, 9 ff_hot, 17 sf_hot, 15 fs_cold (mod, 2026-12-23); CI run: 19 of 20 samples trimmed, codes 7-27, none saturated, steps 1.7-2.6 %, errors 0.02-1.27 %; ss_cold sample 2 stopped in ngspice (pending) |
| R4: no bench can find an operating point with an SC CMFB | every amp, stability, noise and start-up figure is printed beside its operating point (tail and source drops, CMFB node, output CM); RST holds the integrators and presets the CMFB; gain and swing from the clocked staircase; .ac and .noise with the floating nodes tied to their settled voltages (see the notes on the ties); each phase margin beside its PH2 step check | (printed beside each figure) | tt: tail 0.0985 V, source 0.0941 V, vcmfb 0.820 V, output CM 0.604 V; every step check: no overshoot, margin >= 76 deg, agree = 1 (amp, 2026-12-23) |
| R5: the integrators' peaks exceed the planned swing | mod bench: x1 and x2 peaks at each corner; amp bench: amp1's swing at 6 dB loss at each corner | (comparison; no row) | x1 1.143 Vpp against a swing of 1.14 at tt (on the 6 dB point), 1.105 against 1.09 at ss_cold, 1.143 against 1.29 at ff_hot; x2 peaks 0.85-0.97 Vpp (amp2's swing is not measured yet) |
| R6: the CI time does not close | .ci/run prints the cost of one simulated clock cycle at tt (cycle_cost_s) and its wall time (ci_wall_time_min) | (printed) | cycle_cost_s = 3.87 at tt (default trtol, which every corner needs; 2.8 s with trtol 30, which stops at ss_cold); ci_wall_time_min = 87.1 on 8 cores (.ci/run on a clean clone, 2026-12-23): over the 30-minute aim, inside the 120-minute bound |

Not answered yet: the model's SNDR with and without the gain table (R5) and the model's settling
term (R1) come with the model; amp2's swing at 6 dB loss is not measured by a bench yet.
