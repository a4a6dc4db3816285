# Layout: amp1's extraction with parallel fingers merged

Design review E4 (the whole-chip cycle is spent at the clock edges): signoff's extraction of amp1
holds 143 MOS against 83 in its schematic, each finger, tail unit and dummy a device of its own.
`make layout` now also writes build/layout/isldsm_amp1_merged.spice, the flow's capacitance-only
extraction with parallel fingers merged (w summed, ng the count, junctions summed; shorted
dummies dropped), and both signoff configurations simulate it for amp1 (key `extracted`).

## Netlists (extracted layout, drawing of f9935bd)

| netlist | MOS | MIM | rhigh segments | capacitors | wiring |
|---|---|---|---|---|---|
| schematic, less its wire-load estimates | 83 | 8 | 3 | 0 | - |
| signoff's extraction (`signoff extract` without `extracted`) | 143 | 8 | 8 | 633 | 633.1 fF |
| the flow's, merged (layout/merge.py) | 83 | 8 | 8 | 633 | 633.1 fF |

The merged netlist has the schematic's port order, net names and device names (from netgen's
classes), and each MOS the schematic's drain and source. 9 shorted dummies were dropped (7 NMOS on
VSS, 2 PMOS on vs).

## Sign-off

`signoff extract signoff/isldsm_amp1.toml` wrote build/extracted/isldsm_amp1.spice from the merged
netlist (a netlist that does not match, or holds under half of Magic's capacitance, is refused).
`signoff run signoff/isldsm_amp1.toml -j 1` printed (the second run, with nothing else writing
build/layout; notes, make layout under a running sign-off):

    PASS  pex          1 of 1 items passed   (633.1 fF and 8 resistors of wiring; the 8 are the 1e15 ohm ties)
    PASS  lvs          1 of 1 items passed   (94 devices and 19 ports match)
    PASS  drc          1 of 1 items passed
    PASS  spec         2 of 2 items passed   (amp1_cm 4.516 mV at most 30, at ff_hot; 0.580 to 4.516)
    PASS  faults       1 of 1 items passed
    SIGNOFF PASS isldsm_amp1: 6 passed; not applicable: lef, rebuilt, goals

amp1_cm by corner (cm_err_mv, out_dm_mv): tt 2.657, 1.300; ss_cold 0.580, 0.716; ff_hot 4.516,
1.096; sf_hot 0.682, 1.782; fs_cold 1.374, 1.188. Its note on an operating point found by the
transient fallback comes with signoff's extraction too (the same gmin stepping failures in the
deck's log with either netlist). `signoff extract signoff/isldsm.toml isldsm_amp1` takes the same
netlist.

## Figures at tt, code 16, one run each

Each run with a copy of the project in which build/netlist/isldsm_amp1.spice was replaced by one
extraction (outside signoff the benches include build/netlist/*.spice); the two ran side by side.

| figure | signoff's extraction | merged |
|---|---|---|
| amp1_gain_db | 50.274 | 50.264 |
| amp1_swing_vpp | 1.270 | 1.270 |
| int1_residual_pct | 0.0365 | 0.0345 |
| e_step_part_mv | 0.356 | 0.306 |
| amp1_dm_pm_deg / amp1_cm_pm_deg | 87.85 / 108.33 | 87.86 / 106.60 |
| amp1_dm_t0_db / amp1_cm_ugf_mhz | 38.54 / 5.155 | 39.41 / 5.429 |
| amp2_dm_pm_deg / amp2_cm_pm_deg | 90.14 / 97.21 | 90.14 / 97.20 |
| amp2_gain_db, amp2_swing_vpp | 49.713, 1.260 | 49.709, 1.260 |
| amp1_op_tail_v, op_source_v, op_vcmfb_v, op_outcm_v | 0.1042, 0.0942, 0.8195, 0.6024 | 0.1043, 0.0942, 0.8195, 0.6024 |
| amp1_op_tie_na | 4.70 | 3.31 |
| amp bench wall time (under the machine's load) | 19.3 min | 16.7 min |
| cycle_cost_s (tcl/cycle_cost.tcl tt), two pairs side by side | 3.89, 4.06 | 3.37, 3.55 |
| VDDA current over the cost run's 8 cycles | 14.43671 uA | 14.43647 uA |
| amp1_cm.cm_err_mv at tt / ff_hot (benches/amp1_cm.sp) | 2.619 / 4.447 | 2.628 / 4.503 |
| amp1_cm.out_dm_mv at tt / ff_hot | 1.299 / 1.207 | 1.287 / 0.918 |

A whole-chip cycle costs 13 % less, with the supply current within 0.002 %. The amp figures agree
within 0.01 dB of gain and one swing step; the CM loop's margin moves by 1.7 deg and its DC loop
gain by 0.35 dB, the DM loop's DC gain by 0.9 dB at the same margin; int1's residue is 0.002
points of the step lower. amp1_op_tie_na is what the transient still carries at the end of PH2
(notes, stability bench ties) and moves with it.

## Runs

    make layout; signoff extract signoff/isldsm_amp1.toml; signoff run signoff/isldsm_amp1.toml -j 1
    tclsh tcl/amp.tcl tt 16                     (each copy; amp1 extracted layout, others schematic)
    tclsh tcl/cycle_cost.tcl tt                 (each copy, both at once, twice)
    tclsh tcl/run_deck.tcl benches/amp1_cm.sp tt, ff_hot   (each copy)

2026-12-25, ngspice 45 on one thread each, with the kit's corner libraries (no mismatch).
