# amp1_cm bench: no transient at the first run

## Failure
signoff sim signoff/isldsm_amp1.toml amp1_cm --corner tt --schematic: ngspice stopped with "unknown
parameter on .tran" and the row gave no value.

## Cause
The .control block had the run and measure times as {45*tclk}; ngspice evaluates such braces on
netlist lines, not in .control.

## Fix
The times are written out (17.578125 us for 45 periods, 17.1875 us for 44). The bench then runs
in 14 s on the schematic and 27 s on the extraction at tt.
