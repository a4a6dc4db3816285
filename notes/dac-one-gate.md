# dac: the one-gate enables stopped the ss_cold modulator run

**Failure.** isldsm_dac as four gates, one per enable (EAB = NAND(PH2D, BIT), EA = NOR(PH2DB, BITB),
and the same for B; 16 MOS, one gate from PH2D or PH2DB to each enable), with the new clock generator
and the single-device switches: `tclsh tcl/mod.tcl ss_cold OUT 25` stopped with 'timestep too small'
at node vcm 8.6 us in, and reruns of the same deck for 30 and 40 cycles (scratch) stopped at 2.7,
3.1 and 9.6 us, each time at a PH1 edge. On its own bench the block met every figure (tb_dac,
schematic: overlap_ns = 0, in_ph1_ns = 0, delay_ns = 0.50 tt and 0.81 ss_cold, edge_max_ns = 1.00
ss_cold, skew_b_max_ns = 0.07 ss_cold, p_dac_uw = 0.60 tt with the new loads).

**Cause, as far as the runs go.** Not the DAC alone: the full ss_cold run also stopped with the old
enables whenever the redrawn clock generator was in (notes/clkgen-redesign.md), and ran through with
the old clock generator and the old enables. The one-gate enables were not run with the old clock
generator over the full 288 cycles.

**Fix.** isldsm_dac keeps its NAND, inverter and driver form (its loads in tb_dac follow the
switches: 70 fF on EA, EB, 75 fF on EAB, EBB; tb_dac, schematic: delay_ns 0.53 tt, 0.91 ss_cold,
0.36 ff_hot, edge_max_ns <= 0.67, skew_b_max_ns <= 0.12, overlap_ns = in_ph1_ns = 0, p_dac_uw =
0.63 tt). The one-gate form is worth a full ss_cold run with the old clock generator.
