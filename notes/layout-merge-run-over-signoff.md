# Layout: make layout rewrote build/layout under a running sign-off

## Failure
`layout/flow.sh pex merge` was run while `signoff run signoff/isldsm_amp1.toml -j 1` was in its
DRC: flow.sh empties build/layout first and draws the GDS again, under signoff's feet. The run
passed, but on inputs that were rewritten while it read them, so it was run again.

## Cause
flow.sh always starts with `rm -rf build/layout` and the draw step; signoff reads the GDS, the
schematic and the merged extraction from there.

## Fix
No flow step runs while signoff reads build/layout; the sign-off figures in layout/README.md are
from a run with nothing else writing there.
