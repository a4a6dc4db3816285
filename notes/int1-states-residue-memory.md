# The integrators' states, the residue from x1 near its peak, and the level-shift memory (review E1-E3)

## What the benches print
- mod (review E1): beside x1_pk_vpp and x2_pk_vpp (the continuous waveform, unchanged), each
  integrator's differential output at the end of PH1 (190 ns into the cycle) and of PH2 (382 ns)
  of every counted cycle: x1_ph1_pk_vpp, x1_ph2_pk_vpp, x1_state_pk_vpp (max minus min over both),
  a line with the phase and cycle of each extreme (cycles counted from RST's release), and
  amp1_budget_over_x1_state_pk; the same for x2 and amp2. No cycle added: readings only.
- amp (review E2): one open-loop transient (amp::residues, gear at the residual's tight tolerances)
  holds amp::residual's step from 0 right after RST and six 1.5 FS steps from rest, from x1 = 0,
  -0.25 and +0.25 V in both directions, each after one move to its start and six hold cycles
  (u = v). The six go out as `residue:` lines (start, step, residue in % and signed in mV, and the
  same reading in the hold cycle before); int1_residual_pct is the worst of all seven.
- amp (review E3): e = sp_p - sp_n and x1 at the end of every PH2 of that transient, fitted to
  e = e0 - x1/A + m, m[n] = p m[n-1] - w dx1[n] (amp::memory_fit: p on a grid and golden section,
  the rest by least squares), rows from the first step from rest on with |x1| <= 0.4 V:
  amp1_mem_pole, amp1_mem_weight_mv_per_v, amp1_fit_gain_db, amp1_fit_offset_mv, amp1_fit_rms_uv,
  and amp1_mem_step_part_mv, the staircase's e_step_part_mv that the fit predicts (w dx / (1 - p)
  at 32 mV a cycle).

## Runs (2026-12-25, schematic, code held, no trim, outside signoff)
mod, tt, code 16 (`tclsh tcl/mod.tcl tt /tmp/b.txt 16`): x1_pk_vpp 1.1716 (continuous) against
x1_state_pk_vpp 0.6891 (PH1 0.6891, PH2 0.6890; max +0.4634 at PH1 of cycle 170, min -0.2256 at
PH1 of cycle 26); x2_pk_vpp 0.9026 against x2_state_pk_vpp 0.8186 (PH1 0.8185, PH2 0.8181; max
+0.4989 at PH1 of cycle 171, min -0.3196 at PH2 of cycle 25). Budget over peak: amp1 1.0669
(continuous) and 1.8140 (states), amp2 1.4403 and 1.5881. track_err_fs 0.00198 (ideal loop
0.00144), power_uw 20.661 (VDDA 17.414, VDDD 2.283, references 0.961, clock 0.003), ivdda_ua 14.511.
The review's ideal loop spans 0.693 Vpp of x1's states over these cycles.

amp (`tclsh tcl/amp.tcl CORNER CODE`; ss_cold, sf_hot and fs_cold: the residue run alone):

| corner, code | worst from rest: start, step, % | after RST, % | int1_residual_pct | p | w, mV/V | fit gain, dB | rms, uV | step part predicted / staircase, mV |
|---|---|---|---|---|---|---|---|---|
| tt, 16 | -0.245, -0.295, 0.0396 | 0.0223 | 0.0396 | 0.6769 | 5.055 | 50.24 | 6.8 | 0.501 / 0.502 |
| ff_hot, 9 | -0.245, -0.294, 0.0478 | 0.0577 | 0.0577 | 0.6804 | 5.743 | 49.24 | 5.1 | 0.575 / 0.577 |
| ss_cold, 25 | -0.243, +0.296, 0.0622 | 0.0469 | 0.0622 | 0.7413 | 3.572 | 50.14 | 51.1 | 0.442 / - |
| sf_hot, 17 | -0.243, -0.293, 0.0759 | 0.0467 | 0.0759 | 0.6759 | 5.668 | 46.31 | 17.2 | 0.560 / - |
| fs_cold, 15 | -0.245, -0.295, 0.0512 | 0.0249 | 0.0512 | 0.6731 | 5.113 | 49.97 | 9.0 | 0.501 / - |

tt and ff_hot also gave, unchanged by this work: amp1_gain_db 50.487 and 49.530, amp1_swing_vpp
1.27 and 1.35, amp2_gain_db 49.752 and 48.329, amp2_swing_vpp 1.26 and 1.36, e_step_part_mv 0.502
and 0.577, amp1_dm_pm_deg 87.89 (tt); openloop_cycles 337 each.

The residues from rest at tt, %: 0 up 0.0214, 0 down 0.0228, -0.25 down 0.0396, -0.25 up 0.0136,
+0.25 up 0.0386, +0.25 down 0.0136; at ff_hot 0.0397, 0.0361, 0.0478, 0.0267, 0.0465, 0.0266.
At tt, ff_hot, sf_hot and fs_cold the steps outward (toward the swing's ends) settle worst and
inward best, as the review found on the extraction at ff_hot (where the step outward from +0.25 V
read 0.112 %); the residue has the step's sign (still settling). At ss_cold it is the other way:
the residue is against the step, the inward steps read 0.061-0.062 % and the outward 0.021 %.

Cost: the residue run is 55 open-loop cycles against the 7 of amp::residual, so an amp run is 337
open-loop cycles against 289 (+48; five runs in CI: +240 open-loop cycles, about 4 minutes a run
at today's 5-6 s an open-loop cycle under CI's load). On the shared machine the run took 189 s
(tt, 47 cycles, the first cut) and 226-242 s (55 cycles: ss_cold, sf_hot, fs_cold) against 28 s
for amp::residual at tt; an amp run at tt took about 25 minutes (09:40-10:05).

## Failures met

### The mod run at tt stopped under trapezoidal integration
`tclsh tcl/mod.tcl tt /tmp/b.txt 16` (schematic amp1): 'Timestep too small' at 66.4203 us (16 ns
after the clock's rising edge of cycle 170, node vcm); the bench ran it again with gear, which
finished (chip_cycles 586: both attempts counted). Cause: a whole-chip stop at a clock edge, as in
the notes on whole-chip transients; the deck's circuit, options and transient are unchanged (the
new readings come after the transient), so the bench before this change should stop there too on
the schematic (not rerun to see). CI simulates the extracted amp1, where mod at tt ran
trapezoidal on d791a3c. Fix: none in the bench; under signoff a run has one attempt, so if CI's
circuit ever stops there, mod at tt goes into spice::gear_first.

### The memory fit over every sample left 45 uV rms
First cut at tt: rows at every cycle gave p 0.662, w 5.14 mV/V, A 315 and 45 uV rms, the two
samples at +-0.54 V (the ends of the outward steps) off by +138 and -178 uV: the static curve bends
there (amp1's swing at tt ends at -0.63 and +0.64 V), a gain-table matter, not the memory. Fix: the
fit's rows are the cycles with |x1| <= 0.4 V; the memory's recursion still runs over every cycle:
10.4 uV.

### The step right after RST carries RST's release
First cut: the six steps began with amp::residual's step from 0 right after RST. At ff_hot it read
0.0577 % against 0.0418 % for the same step after six hold cycles (0.0383 against 0.0397 % for the
step down from 0), and e at the first PH2 after release was 164 uV off the fit (ss_cold: 192 and
286 uV in the first two cycles; the hold drift there 0.2 % of the step). Fix: the six table steps
start from rest; the step after RST stays in the worst (int1_residual_after_rst_pct), so the row
reads at least what it read before; the fit's rows start at the first step from rest (rms at
ff_hot 30.6 to 5.1 uV).

## Open
- At ss_cold the first-order fit leaves 51 uV rms (tt 6.8, ff_hot 5.1, fs_cold 9.0, sf_hot 17.2):
  the residuals follow each step and its holds. A second term in dx1[n] alone (what the end of PH2
  has not settled, against the step, as the residue there) halves it (26 uV; p 0.68, w 4.17 mV/V,
  0.76 mV/V direct), outside the review's model, so not in the bench. The model's settling term
  (the residue table) is where that part belongs; whether the memory's figures at ss_cold are good
  enough for the model is for its agreement run.
- The fit's gain differs from the staircase's (tt 50.24 against 50.49 dB, ff_hot 49.24 against
  49.53): the fit takes one slope over +-0.4 V, the staircase the local slope at x1 = 0.
- The state peaks cover the run's 288 cycles (0.23 of the tone's period); the swing budget is to be
  judged on the states' long-run peaks, from the model with each corner's coefficients (review E1).
