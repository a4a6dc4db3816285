# Amplifiers: a plain inverter pair gave 33-35 dB

## Failure
The first sizing of isldsm_amp1 was a plain inverter pair (input NMOS and PMOS, shared source PMOS
and tail, no cascode). A DC exploration of one inverter at tt, 1.2 V, 27 C, with its current set
and its output held at mid-rail, gave 33-35 dB of gain: below the architecture's 44 dB budget and
the specification's 38 dB row. The deck of that exploration was a design aid and is not kept.

## Cause
The kit's sg13_lv_nmos has a low Early voltage in this region, 1.5-3 V, at L = 2-6 um too (drain-
induced barrier lowering: a 2u/2u device at the amplifier's unit bias carries 0.22 uA at 0.1 V,
0.25 uA at 0.2 V and 0.36 uA at 0.8 V of drain voltage, DC run at tt). The lv PMOS does much
better (about 13 V at L = 2 um), so the NMOS output resistance set the gain.

## Fix
An NMOS cascode (MCP/MCN, 10u/0.5u) on each input NMOS, biased by a replica branch (VCASN) that puts
the input NMOS drain about 120 mV above its source. The PMOS side is left plain: its Early voltage
is enough and every device in the stack costs swing. Gain at the output common mode with the
cascode: see the amp bench (amp1_gain_db) in the README's table.
