Design review table
===================

Every finding of the reviews of isldsm: the design review of the plan (R1-R6), the second review of
the plan (S1-S2), the review of the first landing (C1-C11), the issue on the integrators' states and
a cheaper cycle (E1-E4), and what the runs and the issues since then found (D1-D13). Severity: high
(a row of the specification or CI fails), medium (a figure is wrong or unmeasured), low (a habit).
The figures of each run are in the README's results table and in the notes named here; a bench named
here runs in CI at every corner of its row unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1: int1 cannot finish its charge transfer in PH2
     - high
     - Amplifier sized for it; the project's row int1_residual (at most 0.1 %). The drawn amp1 raised
       it past the row twice (D1, D2); the layout was mended.
     - amp bench, int1_residual, on the extracted amp1: 0.0929 % worst, at ss_cold (CI of
       2026-12-24, commit ce69b5e)
   * - R2: the held-code current collapses at 1.08 V and 0 C
     - high
     - Tail array and bias sized for it; the held grid (1.08/1.32 V, 0/70 C) once a corner.
     - mod bench, held_current_low and held_current_high: 0.832 and 1.228 of the trimmed current,
       both at ss_cold (CI, ce69b5e)
   * - R3: the trim range cannot reach the slow and fast corners
     - high
     - 5-bit binary tail array over a base; saturation is an error of the search.
     - trim bench, 4 mismatch samples a corner: trim_range, trim_step, trim_current; none
       saturated, steps 1.98-2.84 %, errors at most 1.27 %; codes 16, 25, 9, 17, 15 at tt, ss_cold,
       ff_hot, sf_hot, fs_cold (CI, ce69b5e)
   * - R4: no bench can find an operating point with a switched-capacitor CMFB
     - medium
     - Operating points read from clocked transients at the end of PH2; .ac and .noise with the floating
       nodes tied to those voltages; every figure printed beside its operating point.
     - amp, stab, noise and startup benches print the operating point
   * - R5: the integrators' peaks exceed the amplifiers' planned swing
     - high
     - Open (notes, amp1's swing; amp2's swing): amp1's 6 dB-loss swing against x1's peak is 1.093
       (tt), 1.043 (ss_cold), 1.174 (ff_hot), 0.943 (sf_hot, past the swing), 1.054 (fs_cold), on
       the extracted amp1; amp2's against x2's 1.14-1.40 (schematic), but short of the
       architecture's 1.3 Vpp at four corners (1.05 at sf_hot); CI of 2026-12-25, commit d791a3c.
       Three attempts recorded for each amplifier (notes/attempts), none kept.
     - rows x1_peak and x2_peak (mod bench) against amp1_swing_margin and amp2_swing (amp bench),
       at every corner in CI; amp1_swing_margin and amp2_swing on the pending list where unmet
   * - R6: the CI time does not close
     - high
     - Trim as one continuing run, single-device switches, whole-chip options at ngspice's default
       abstol and vntol, trapezoidal where it runs: 121 to 67.7 minutes, SIGNOFF OPEN (CI of
       2026-12-24, commit ce69b5e; 3.51 s a whole-chip cycle at tt); 76.2 minutes with amp2's
       staircase added (commit 4fd8776), 72.0 with the staircases trapezoidal (CI of 2026-12-25,
       commit d791a3c). The issue's 50 minutes is not
       reached (doc/ci_budget.md).
     - .ci/run prints chip cycles by bench, cycle_cost_s and ci_wall_time_min
   * - S1: swing set by the thresholds, so both integrators clip at ff_hot
     - high
     - Split gate bias from the first cut: the PMOS through a refreshed level-shift capacitor, so tail
       and source keep about 100 mV. amp2's swing from a staircase of x2 (amp::staircase2, one leg
       after a prelude; notes, amp2's swing); ff_hot holds both amplifiers' swings with the most
       room of the five corners.
     - amp bench, amp1_swing_vpp and amp2_swing_vpp at every corner (rows amp1_swing,
       amp1_swing_margin, amp2_swing)
   * - S2: the start-up bench passes with a dead start-up leg
     - high
     - A second start-up case with the supplies up and the bias core held at zero current, then
       released; the bias core's own bench; a planted fault on the start-up device's gate.
     - startup (settle_us), bias_startup (bias_start), fault bias_kick_gate
   * - C1: the tail bias is not the specified replica inverter
     - medium
     - VBN is the trip point of a diode-connected replica inverter in amp1 and amp2: MB (the NMOS,
       its old size) and MBP (the input PMOS scaled as MB is against the input NMOS, its well at its
       source), its source at IBIAS, starved by the bias core; the core's output keeps 0.385 V at
       ss, 1.08 V, 0 C (notes, the tail replica).
     - trim bench (held grid), amp (int1_residual), startup, the drawn amp1's LVS; schematic runs
       of 2026-12-24 in the note
   * - C2: x1 peaks on or past amp1's swing; amp2 unmeasured
     - high
     - The budget as rows of the project's configuration: x1's peak at most 1.19 Vpp against
       amp1's swing of at least 1.25, x2's at most 1.23 against amp2's 1.3 (chip::swing_budget);
       the amp and mod benches print each figure against the other side's budget. Unmet rows stay
       pending with their attempts (notes, amp1's swing; amp2's swing). The peaks cover 288 cycles,
       0.23 of the tone's period; a whole period comes with the model (listed: swing_long_run).
     - amp bench (amp1_swing_vpp, amp2_swing_vpp, *_over_*_budget), mod bench (x1_pk_vpp,
       x2_pk_vpp, *_budget_over_*_pk), every corner in CI
   * - C3: noise margin 4 %
     - medium
     - With C9 counted and fixed: 24.2 uV at tt, 70 C (schematic), 3 % under the row. The issue's
       20 uV is not reached: kT/C 14.2 and amp1's own 13.2 uV are left as they were.
     - noise bench, vin_uvrms
   * - C4: the level-shift refresh leaves a memory
     - medium
     - Cut in the circuit: the refresh in PH2 with a 12 x 12 um capacitor, 2.85 to 0.50 mV at tt
       (schematic); what is left goes into the model's gain table (notes, the level-shift refresh).
     - amp bench, e_step_part_mv at every corner
   * - C5: a production trim dies in ngspice (ss_cold, sample 2)
     - high
     - Whole-chip options at ngspice's default abstol and vntol (the tighter ones left no Newton
       margin at the VCM pin's 20 pF); a stop that still comes runs once more with a 5 % shorter
       maximum step (D3). Not pinned to one device (notes, whole-chip transients).
     - trim bench, all 20 samples; tests retry/*
   * - C6: m= on an own subcircuit
     - low
     - Repeated instances.
     - netlists (make test)
   * - C7: the schematics are label grids
     - medium
     - The switches, amp1 and amp2 are wired schematics (stacks, pair, cascodes, tail array,
       replicas, level shift and CMFB drawn; labels for supplies, clocks, bias and pins); the other
       leaves follow with the next issue.
     - make netlist gives the amplifiers' netlists unchanged (diff, and netgen: circuits match
       uniquely); LVS of the drawn amp1 against the new schematic
   * - C8: CI cost
     - high
     - As R6.
     - as R6
   * - C9: the level-shift refresh noise is not counted
     - high
     - Counted (refresh1_uv, refresh2_uv in vin_uvrms: 38.1 uV at tt, 70 C), then fixed at the third
       attempt: the refresh in PH2 with 12 x 12 um capacitors in amp1 and amp2, with D5's repair so
       that int1_residual holds (24.2 uV, schematic; 24.225 uV and 0.082 % in CI on 23a8601). A larger capacitor in PH1 moved x1 in PH1
       (0.257 % at ss_cold); the PH2 refresh alone missed int1_residual at ff_hot (0.108 %).
     - noise bench (vin_uvrms, refresh_uv); amp::residual at the five corners (notes, the
       level-shift refresh)
   * - C10: the trim holds the supply, not the amplifiers
     - medium
     - Open. Built on branch c10-bias-array: the bias core's outputs as binary arrays on the trim
       code, amp2's replica NMOS in the tail's 1u fingers, the trim bench reading each tail: nominal
       +6.6 / -2.6 % (ss_cold, ff_hot) against +11.7 / -12.8 %, 12.4 % in an ff_hot sample; not
       landed, since the start-up ramp stopped at three corners in its CI run (notes, the trim's
       tail current; two attempts recorded).
     - none on main; listed (amp_tail_trim)
   * - C11: the static gain hides a larger dynamic error
     - medium
     - With C4: the memory cut by six; amp1_gain_db 50.5 at tt where the PH1 refresh gave 45.3
       (schematic, the same staircase).
     - amp bench, e_step_part_mv and amp1_gain_db
   * - D1: drawn amp1, INP coupled 0.6 fF to PH1B (0.02 fF for INN): 0.4 mV on x1 each PH1 edge,
       int1_residual 0.17-0.22 % in CI
     - high
     - The VICM track, which shields the input track from the clock complements, runs the whole width
       of the switch bank (VCM likewise) (notes, summing-node coupling).
     - amp bench, int1_residual; amp::residual on signoff's extraction
   * - D2: drawn amp1, the refresh plates beside the CMFB's switched capacitor: int1_residual
       0.105 % at ss_cold
     - high
     - Refresh capacitors 0.5 um inward, the CMFB's 1 um outward: 0.093 % (7 % margin).
     - as D1
   * - D3: the held grid's run stops with 'Timestep too small' (fs_cold, 1.32 V, 0 C) in CI
     - high
     - No circuit cause found (any small change of the step sequence passes); fixed with D4 by the
       ladder of attempts (notes, whole-chip transients).
     - mod bench, held grid; tests retry/*
   * - D4: whole-chip runs stop with 'Timestep too small' at clock edges (mod at ff_hot and its
       rerun; start-up deck at fs_cold, then at ff_hot; CI of 2026-12-24)
     - high
     - Open at the cause. Likely mechanism, from a reading of ngspice's code: after one step near
       an edge fails, the kit's OSDI MOS restart every smaller step from the failed iterate, with
       no predictor (notes). A stop is fixed by the deck. Gear stops at
       ff_hot (3 of 6 100-cycle runs), trapezoidal at ss_cold (2 of 4); a snapshot resumed in a new
       process does not continue the run, a shunt capacitance stops too, a pause just before a stop
       passes it. Outside signoff a stopped run reruns (other method, then replays with a pause);
       under signoff, which voids a run with an ngspice error, each run is one attempt,
       trapezoidal except the runs that it is recorded to stop, which start with gear, and the one
       run that both stop, which starts with a recorded pause. It held back the noise repair (C9),
       whose circuit stopped four runs in CI, until D6 and new records; the capacitor spacing of
       D13 stopped four more (notes, whole-chip transients).
     - every chip bench at every corner in CI; tests retry/* (a stand-in simulator that stops)
   * - D6: the start-up deck at ss_cold stops under both methods (19.94 us gear, 10.17 us
       trapezoidal; CI of 2026-12-24 on the PH2 refresh): its two cases shared one matrix and
       one sequence of time points
     - high
     - Each case a run of its own (benches/startup_ramp.sp, startup_release.sp); both methods
       run alone at all five corners: 2 stops in 20 runs, the ramp at tt starts with gear.
       D4's cause stays open.
     - startup bench at every corner in CI (notes, whole-chip transients)
   * - D5: int1's reference paths unequal (one NMOS at VREFN, one PMOS at VREFP, 2.3-3.8 times its
       resistance): the top-plate switch's charge splits by side when PH2 opens, x1 -0.43 mV in PH1
       at ff_hot with the sign of BIT
     - high
     - Three PMOS units at VREFP (158-367 Ohm against 180-340 Ohm for the NMOS); found when the PH2
       refresh no longer hid it (int1_residual 0.108 % to 0.057 % at ff_hot, schematic).
     - amp bench, int1_residual (notes, the level-shift refresh)
   * - D7: every chip run in CI on fa4b71c ended at a Tcl error (amp2's staircase edit reached
       the whole chip's bench circuit)
     - high
     - chip::circuit restored; tests build the chip and open-loop decks (notes, a bench edit
       that stopped every chip run).
     - make test, decks/*
   * - D8: int1_residual moves by up to 40 % of itself between gear at tight tolerances and
       trapezoidal at ngspice's defaults (0.082 against 0.090 % at ff_hot, extracted amp1)
     - medium
     - Open: the residue stays on gear at tight tolerances, as in every CI run; which reading is
       nearer the circuit is not settled (notes, the staircases with trapezoidal integration).
     - amp bench, int1_residual
   * - E1: x1_peak and x2_peak read switching transients (Cs1's bottom-plate step at PH2D, Cs2x's
       charge sharing at PH1D), not the integrators' states
     - medium
     - The mod bench prints the states (the differential outputs at the ends of PH1 and PH2 of every
       counted cycle) beside the continuous peaks, and each amplifier's budget against both; the
       rows keep the continuous peaks as a bound on the excursion. At tt, code 16 (schematic):
       x1 0.689 Vpp as states against 1.172 continuous, x2 0.819 against 0.903 (notes, the
       integrators' states, residue and memory). The budget on the long-run states is a row of the
       model bench (listed: swing_long_run).
     - mod bench, x1_state_pk_vpp and x2_state_pk_vpp at every corner in CI
   * - E2: the residue is read from x1 = 0 only, while the step outward from +0.25 V settles worst
       (0.112 % at ff_hot on signoff's extraction, code 9)
     - high
     - The amp bench runs the step after RST and six 1.5 FS steps from rest at x1 = -0.25, 0 and
       +0.25 V both ways in one transient, a table line each, and prints the worst as
       int1_residual_worst_pct; the row stays on the step after RST until CI has run the seven at
       every corner. At ff_hot on signoff's extraction (code 9): the step after RST 0.0820 %, the
       step outward from +0.25 V 0.0728 %; with the tails held by the trim (C10, code 14) the worst
       was 0.0713 % on the merged extraction. Listed (residue_worst).
     - amp bench, int1_residual_worst_pct and the residue table, every corner in CI
   * - E3: the level-shift memory is a linear first-order term, not a static gain
     - medium
     - The amp bench fits e = e0 - x1/A + m, m[n] = p m[n-1] - w dx1[n] on the residue run and prints
       p, w, A and the fit's rms; it predicts the staircase's step part within 3 uV (tt, ff_hot,
       schematic: p 0.68, w 5.1-5.7 mV/V, A 49-50 dB). The model carries it as such (listed: model).
     - amp bench, amp1_mem_pole, amp1_mem_weight_mv_per_v, amp1_fit_gain_db, every corner in CI
   * - E4: the whole-chip cycle is spent at the clock edges; CI at 72 minutes before the model
     - high
     - Open. amp1's extraction with parallel fingers merged (w summed, ng the count, shorted dummies
       dropped; 143 MOS to 83) is built by make layout and accepted by signoff as `extracted`: 3.37
       against 3.89 s a cycle at tt side by side (13 %), the amp bench's figures within 0.02 dB; it
       is not the sign-off netlist yet, since every chip deck changes with it and draws its stops
       anew (D4). The redrawn clock generator saved 16-27 % more but stopped trims (D9); 2 ns clock
       edges stopped trims too (D11). The 40 % is not reached.
     - .ci/run's cycle cost and wall time (doc/ci_budget.md)
   * - D9: the redrawn clock generator stops whole-chip runs under trapezoidal (trims at tt and
       ff_hot in CI of f738153; the mod run at ss_cold in 3 of 3 outside signoff)
     - high
     - Not kept; the old block stays (with 2 ns clock edges it met tb_clkgen at the five corners,
       gap 3.76 ns at ff_hot). D4's cause stays open (notes, the clock generator redrawn).
     - every chip bench in CI; tb_clkgen
   * - D11: with 2 ns bench clock edges, trims stopped in 1-2 of 4 mismatch samples at ss_cold
       (either extraction, either method; CI of d370911)
     - high
     - The bench clock has 1 ns edges again: 0 of 4 stopped on the same circuit (notes,
       whole-chip transients). D4's cause stays open.
     - every chip bench in CI
   * - D10: a trim's operating point found no solution at ss, 1.2 V, 27 C, mismatch sample 3
       (CI of f738153, the bias core on the code and the redrawn clock generator): every node NaN
     - high
     - With the bias core's gates in the chip's nodeset as well as the phases, the same deck
       converges (notes, whole-chip transients); that nodeset is on branch c10-bias-array with the
       circuit that needed it.
     - every chip bench in CI
   * - D12: no document gives VCM, VREFP and VREFN, on which the swing depends
     - medium
     - README: VCM = VDDA/2, VREFP and VREFN = VCM +- 0.25 V, the voltages of every figure
     - no run: a stated condition, which the benches drive
   * - D13: the drawn amp1's capacitor bottom plates (metal5, 11.2-16.2 um wide) stood 0.3 um
       apart over runs of 11.2 um, against the kit's M5.f (0.6 um); the kit's deck, in the flow and
       in signoff, reported none
     - high
     - The level-shift capacitors 0.3 um inward, the refresh and CMFB switched capacitors 0.3 um
       outward: every gap 0.6 um, the refresh capacitor's distance to the CMFB's kept
     - no check of the project: the flow's DRC and signoff run the kit's deck, which does not
       report it. One run outside CI (2026-12-26) of KLayout's space check on the merged metal1 to
       metal5 with the kit's wide-line rules (M1.e, M1.f, Mn.e, Mn.f): 4 M5.f before, 0 after
   * - Crossings beyond the corners (ss at 1.08 V and 0 C with best-case passives, ff at 1.08 V
       and 70 C, ss MOS with best-case and ff MOS with worst-case passives)
     - medium
     - Each block's shortest bench passed at all four, none needed a repair (int1's residue at most
       0.079 % at code 16, BIT toggling in every 16-cycle run; schematic). On the circuit of branch
       c10-bias-array 40 runs passed too (2026-12-25, with 2 ns bench clock edges).
     - make crossings, outside CI (doc/crossings.md)
