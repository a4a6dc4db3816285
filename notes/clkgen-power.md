# clkgen: VDDD power above the digital budget

**Failure.** The architecture, Power, gives VDDD 3 uW at tt, 1.2 V, for the clock generator, the
switch drivers and the latch together. tb_clkgen at tt printed p_vddd_uw = 4.27 for the clock
generator alone with its loads, and tb_dac at tt p_dac_uw = 0.84 for the DAC enables.

**Cause.** The estimated switch gate loads on the clock generator's outputs added up to 930 fF
(PH1, PH1B 120 fF each; PH1D, PH1DB 150 fF; PH2, PH2B 120 fF; PH2D, PH2DB 60 fF; CKC 30 fF). Each
output charges and discharges once a period, so the loads alone take C V^2 f = 3.43 uW at 930 fF.

**What was done inside the block.** The first cut (drivers 1.0/2.0 um, delay inverters 0.15/0.3 um,
buffers 0.3/0.6 um) took 1.10 uW above its loads (tb_clkgen with the loads set to 1 aF, tt). Minimum
widths in the delay chains, minimum input and squaring inverters, and drivers sized for about 1 ns
edges at ss_cold brought this to 0.83 uW.

**Loads.** The top-plate switches are single NMOS now (notes/switch-single-device.md): PH1B and PH2B
lose 26 fF of PMOS gate each (95 fF in tb_clkgen), 880 fF in all, 3.25 uW. tb_clkgen (schematic):
p_vddd_uw = 4.09 tt, 3.27 ss_cold, 5.18 ff_hot. The DAC enables drive half the gates (EA, EB 70 fF,
EAB, EBB 75 fF): tb_dac p_dac_uw = 0.63 tt. Whole modulator, tt (mod, code 16, the redrawn clock
generator of notes/clkgen-redesign.md): p_vddd_uw = 2.27 against 2.61 in the last CI run.

**Open.** The redrawn clock generator (not in the product) took more of its own, 1.09 uW at tt:
its NAND and NOR output gates have larger inputs than inverter drivers. Meeting 3 uW for the block
with its loads still needs smaller switch gates or a larger VDDD share in the power plan.

**The block of E4 (2026-12-25).** The redrawn clock generator takes more of its own: tb_clkgen at
tt with the loads at 1 aF and 2 ns CLK edges (schematic), 0.911 uW against 0.834 uW for the block
before on the same bench (not broken down by gate); with the loads, 4.17 uW tt and 5.43 uW ff_hot.
In the whole chip (the cycle-cost deck at tt, code 16, cycles 4-11, schematic) VDDD takes 2.377 uW
against 2.306 uW with the block before, inside the architecture's 3 uW; VDDA is unchanged (14.43
uA).
