# Amplifiers: VBN from a starved replica inverter

## Change
The specification puts the tail's selected gates at the trip point of a diode-connected replica
inverter starved by the bias core (review of the first landing, C1). Until now VBN was MB alone, a
diode NMOS (4u/2u) on the IBIAS pin. In isldsm_amp1 and isldsm_amp2:
- MB stays the inverter's NMOS (4u/2u, gate and drain at the new internal net vbn), so every tail
  and replica-sink ratio stays.
- MBP, 6.4u/2u in 2 fingers, is its PMOS: the input PMOS scaled by the factor of MB against the
  input NMOS (amp1 16u x 0.4, amp2 8u x 0.8), the same L. Gate and drain at vbn; source and well at
  IBIAS, as the input PMOS pair's well is their source (vs).
- The gates that sat at IBIAS move to vbn: MT0, the code switches MS0-MS4, MRSS and MRGS.
- The port list stays. The IBIAS pin now sits at VBN plus MBP's source-gate voltage.

The tail current is still MB's current times the unit ratio. The inverter adds MBP's drop, which
the bias core's output PMOS (MPO1/2, 2u/6u) has to leave room for.

## Runs (schematic, 2026-12-24)
- Headroom. The bias core with amp1 and amp2 on IB1 and IB2, static clocks, RST held, code 16, a
  40 us transient (a deck outside the tree). VDDA minus IBIAS by corner: ss_cold 0.385 V (IBIAS
  0.695 V, VBN 0.273 V, MBP VSG 0.422 V, 0.389 uA); fs_cold 0.459; sf_hot 0.545; tt 0.608; ff_hot
  0.850 V. The bias core's comment asks for 0.35 V at its outputs, so 35 mV is left at the worst
  corner. A sizing run of the same kind with MBP's well at VDDA gave 0.329 V at ss_cold: that is
  why the well sits at the source.
- `tclsh tcl/trim.tcl ss_cold`: code 25, 14.489 uA (error 0.008 %, step 1.63 %). Held ratios 0.8305
  (1.08 V, 0 C), 1.0806 (1.08 V, 70 C), 0.9446 (1.32 V, 0 C) and 1.2289 (1.32 V, 70 C); the limits
  are 0.75-1.35.
- `tclsh tcl/trim.tcl ff_hot`: code 9, 14.519 uA (error 0.200 %, step 2.57 %). Held ratios 0.8539,
  1.0869, 0.9528 and 1.2081, in the same order. Both codes are the same as before. CI's last
  figures with MB alone (extracted amp1) were 0.832 and 1.228, at ss_cold.
- int1_residual from amp::residual at the trimmed codes, against the same runs before the change:
  tt (16) 0.0111 %; ss_cold (25) 0.0668 % (0.0647); ff_hot (9) 0.0568 % (0.0570); sf_hot (17)
  0.0515 % (0.0507); fs_cold (20) 0.0086 % (0.0092). The limit is 0.1 %.
- `tclsh tcl/run_deck.tcl benches/startup.sp ss_cold`: settle_us 16.91 (a 13.27, b 16.91), against
  20. The same deck on the schematic with MB alone gave the same figures (the run of 2026-12-24 on
  commit 09fca48). The bench's op_vbn* figures are the IBIAS pins, now 0.695 V at ss_cold.
- Layout, `make layout`: DRC 0 errors; LVS match, 94 devices and 52 nets (93 and 51 before); the
  extraction gives 597.9 fF in 712 capacitors. `signoff run signoff/isldsm_amp1.toml -j 1`: PASS,
  amp1_cm.cm_err_mv 0.27-5.30 mV on the extraction (limit 30), wiring 620.4 fF.

## Failures on the way
- The first netlist after the schematic edit had MT0 and MB on `net1`, apart from the vbn label of
  the code switches and the replica sinks. Cause: the diode wiring around MB had no label of its
  own once the IBIAS label moved to MBP's source, so xschem named it. Fix: a vbn label on MT0's
  gate wire. The netlist diff against the old one then showed only the intended lines.
- The first drawing gave 2 DRC errors, both M1.b (the same notch, reported in the top cell and in
  MBP's generated cell). The strap from MBP's drain strip to finger 0's bottom gate contact ended
  0.08 um from finger 1's gate contact. Fix: the strap runs from one gate contact to the other
  across the drain strip, since both are vbn.
- The trim at ss_cold stopped once with 'Timestep too small' at 9.78 us (trapezoidal). It ran again
  with gear as spice::next_attempt provides, and gave the figures above.
