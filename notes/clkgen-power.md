# clkgen: VDDD power above the digital budget

**Failure.** The architecture, Power, gives VDDD 3 uW at tt, 1.2 V, for the clock generator, the
switch drivers and the latch together. tb_clkgen at tt prints p_vddd_uw = 4.27 for the clock
generator alone with its loads, and tb_dac at tt prints p_dac_uw = 0.84 for the DAC enables.

**Cause.** The estimated switch gate loads on the clock generator's outputs add up to 930 fF
(PH1, PH1B 120 fF each; PH1D, PH1DB 150 fF; PH2, PH2B 120 fF; PH2D, PH2DB 60 fF; CKC 30 fF). Each
output charges and discharges once a period, so the loads alone take
C V^2 f = 930 fF x 1.44 V^2 x 2.56 MHz = 3.43 uW. The DAC enables add 2 x 100 fF a period
(0.74 uW). The budget is spent on the loads before any gate inside the blocks switches.

**What was done inside the block.** The first cut (drivers 1.0/2.0 um, delay inverters 0.15/0.3 um,
buffers 0.3/0.6 um) took 1.10 uW above its loads (tb_clkgen with the loads set to 1 aF, tt). Minimum
widths in the delay chains (their delay is set by L), minimum input and squaring inverters, and
drivers sized for about 1 ns edges at ss_cold (edge_max_ns = 1.05) brought this to 0.83 uW.

**Open.** Inside the clock generator only its own 0.83 uW is left to save. Meeting 3 uW needs smaller
switch gates (fewer or narrower transmission gates on the clock lines) or a larger VDDD share in the
architecture's power plan; the total of 17 uW against the 25 uW limit has room for it.
