# Switches: single devices where the voltage allows, and the one where it did not

**What changed.** The integrators' switches were all isldsm_tg, a CMOS pair, about half of the chip's
MOS, and isldsm_int1 used `m=2` on isldsm_tg (design review C6: ngspice can drop an m= on a
subcircuit silently). Now (isldsm_int1, isldsm_int2):
- Cs1's input switches: two isldsm_tg instances in parallel on each side (repeated, no m=).
- Top plates and summing nodes at VICM (0.31 V ff_hot to 0.40 V ss_cold, from a chip run of each
  corner, RST held) and the resets: one NMOS, isldsm_swn (the resets' PMOS was held off already).
- VREFN: isldsm_swn; VREFP: one PMOS, isldsm_swp (the other half of the pair is off there at every
  corner). One 6u unit each, where isldsm_int1 had two pairs.
- Cs2x's sampling and shorting switches and Cs2d's VCM switches stay isldsm_tg.
Switch MOS: 42 instead of 80. The DAC's enables each drive one kind of gate (EA, EB NMOS; EAB,
EBB PMOS), and PH1B, PH2B lose the top-plate PMOS gates (26 fF each at tt).

**Figures (tb_tg, schematic).** isldsm_swn at 0.45 V: 0.35 kOhm tt, 1.33 ss_cold, 0.20 ff_hot;
(1 kOhm + Ron) x 0.75 pF = 1.75 ns ss_cold (budget 4). At VREFN 0.34 kOhm, isldsm_swp at VREFP
1.11 kOhm ss_cold: rc_ref_ns = 1.58 ss_cold. Cs1 input (two gates in parallel): 3.98 kOhm worst,
rc_cs1_ns = 3.73 ss_cold, as before. Charge injection on 0.75 pF at 0.4 V (common mode on both
sides): ped_top_mv = -5.8 ss_cold, -9.4 ff_hot, -7.5 tt, against -1.6, -3.5, -2.5 for the
transmission gate it replaces (the off PMOS's overlap charge no longer cancels part of the NMOS's);
a common-mode step on the summing nodes that the CMFB takes.
Whole modulator with these switches (and the old clock generator and DAC): `tclsh tcl/mod.tcl
ss_cold OUT 25` track_err_fs = 0.00205, power_uw = 15.72, p_vddd_uw = 1.686 (scratch copy of the
worktree, schematic). With the redrawn clock generator: tt track_err_fs = 0.00205, power_uw =
20.78, p_vddd_uw = 2.27 (one-gate DAC); ff_hot 0.00184, 27.70 uW, p_vddd_uw 3.39; ss_cold stopped
(notes/clkgen-redesign.md).

**Failure.** With Cs2d's VCM switches as single NMOS too, `tclsh tcl/mod.tcl ss_cold OUT 25`
stopped with 'timestep too small' at node vcm 3.13 us in (the third cycle after RST, as PH1 and
PH1D rose), and `tclsh tcl/mod.tcl tt OUT 16` at 62.5 us (cycle 160), at the same point of the cycle.
**Cause.** VCM is vdd/2: at ss_cold the NMOS sees Vgs = 0.54 V, at its threshold (Ron 7.5 kOhm
in tb_tg's sweep against 0.4 kOhm at VREFN), so the switch that closes onto the references' charge
on Cs2d conducts in weak inversion while the whole PH1 family switches. A rerun of the ss_cold deck
for 12 cycles (scratch) with only those two switches back to isldsm_tg ran through; with them as
NMOS it stopped again at 3.13 us. **Fix.** Cs2d's VCM switches are isldsm_tg; a single device only
where it is in strong inversion at every corner (VICM, VREFN, VREFP).

**Later.** isldsm_int1's VREFP switch is three isldsm_swp instances on each side, to match the
NMOS at VREFN in on-resistance (notes/noise-refresh-term.md, the reference switches): 46 switch MOS.
