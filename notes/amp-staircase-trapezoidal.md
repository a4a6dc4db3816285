# The amp bench's staircases with trapezoidal integration (CI cost, R6)

## Question
The amp runs (about 34 minutes each under CI's load on 4fd8776) hold five slots until the mod
runs can start, so their length sets CI's wall time. Their open-loop decks ran with 'precise'
options (gear, abstol 1e-13, vntol 1e-7, gmin 1e-15). Does trapezoidal integration at ngspice's
default abstol, vntol and gmin give the same figures for less?

## Run
tcl/amp.tcl at each corner with the code that CI's trim chose (16, 25, 9, 17, 15), on the same
header and netlist as CI's run on 4fd8776 (its amp run folders' header.spice and cells.spice:
the extracted amp1), outside signoff, eight runs sharing the cores: the staircases and the
residue trapezoidal at the five corners, and for timing the unchanged bench at tt, ss_cold and
sf_hot (its figures equal CI's).

| figure | largest change, trapezoidal against 'precise' (five corners) |
|---|---|
| amp1_gain_db, amp2_gain_db | 0.026 dB, 0.041 dB |
| amp1_swing_vpp, amp2_swing_vpp | 0, 0.01 Vpp (one 10 mV grid step, amp2 at sf_hot: 1.05 against 1.04) |
| e_step_part_mv | 0.004 mV |
| op_outcm2_v, op_tail_v | 0.1 mV |
| int1_residual_pct | 0.0365 to 0.0454 (tt), 0.0534 to 0.0365 (ss_cold), 0.0820 to 0.0898 (ff_hot), 0.0629 to 0.0759 (sf_hot), 0.0373 to 0.0514 (fs_cold) |

Time of amp1's staircase: 645 against 872 s (tt), 632 against 829 s (ss_cold), 649 against 776 s
(sf_hot), 16-26 % less; both staircases at sf_hot, where the unchanged bench ran to its end:
1055 against 1241 s, 15 % less, about 3 minutes an amp run. (The unchanged runs at tt and
ss_cold were stopped in amp2's staircase to leave the machine to CI.)

## Decision
The staircases run trapezoidal (spice.tcl's 'clocked' options); the residue stays 'precise'. The
residue is a difference of two readings of x1 a fraction of a percent apart, and it moves by up to
40 % of itself with the method and tolerances, so its margin to the row (0.1 %) is partly a
question of the simulation's accuracy: left open, listed in the closing note. The trapezoidal
staircase decks of this run are the decks that CI runs (same header, netlist and code), and none
stopped.
