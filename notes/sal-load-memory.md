# StrongARM latch: the SR latch's gate load upset 50 uV decisions

## Failure
In a first cut of isldsm_sal its regeneration nodes rp and rn drove the SR latch's NAND inputs
directly. On the leaf bench (tb_sal) a 50 uV decision that followed a decision of the opposite sign
came out wrong. The log of that run was not kept; the fix below is what the leaf now carries, and
tb_comp passes its 50 uV cases with it (resolve_50uv = 1 at tt,
ss_cold, ff_hot, sf_hot, fs_cold).

## Cause
The NAND gate's input capacitance depends on the latch's state (its Miller share changes with the
output level), so the two regeneration nodes saw unequal loads that followed the previous decision:
a memory of a few hundred microvolts at the latch input.

## Fix
Two minimum inverters in series on each of rp and rn (OUTP, OUTN): the regeneration nodes now see
identical inverter gates whose state is the same in every reset, and the SR latch hangs on the
second inverter.
