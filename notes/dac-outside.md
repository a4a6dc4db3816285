# dac: enables stay on for the gate delay after PH2D falls

**Failure.** tb_dac prints outside_ns, the time any DAC enable is on while PH2D is below vddd/2,
summed over the six PH2D falling edges of the run: 3.84 at tt, 6.61 at ss_cold, 2.47 at ff_hot,
about one turn-off delay (0.4 to 1.1 ns) per cycle, not 0.

**Cause.** The enables are made from PH2D through a NAND and a driver, so each turns off one NAND and
one driver delay after PH2D, and no static gate fed by PH2D alone can do otherwise. Turning the
enables off from PH2 instead would open the DAC switches together with the top-plate switches and
lose the bottom-plate order.

**What holds.** The switches that matter are never on together with the other phase: tb_dac prints
in_ph1_ns = 0 (no enable while PH1 or PH1D is above vddd/2) and off_margin_ns of 3.34 ns at ff_hot,
3.65 ns at tt, 4.66 ns at ss_cold (the enable is off that long before the PH1 family rises); and
after_ph2_ns of 3.15 ns or more (the enable opens after PH2, so the bottom-plate order holds).
overlap_ns is 0 at every corner run.

**Open.** outside_ns as defined cannot be 0; in_ph1_ns and off_margin_ns are the figures that state
"enables only in PH2D" as the switches see it.
