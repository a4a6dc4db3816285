* isldsm_core -- the whole modulator: second-order CIFB, delaying integrators, single sampling,
* one comparator, one-bit DAC (the architecture, Loop, Timing and Blocks).
*   isldsm_bias    IB1 -> amp1 (in isldsm_int1), IB2 -> amp2 (in isldsm_int2), IB3 -> comparator preamp
*   isldsm_clkgen  CLK -> PH1/PH2 (top plates), PH1D/PH2D (bottom plates), complements, CKC
*   isldsm_int1    x1 += 0.4 (u - v)          isldsm_int2    x2 += 0.8 x1 - 0.64 v
*   isldsm_comp    BIT = 1 for x2p > x2n, decided while CKC is high (in PH1), held by its SR latch
*   isldsm_dac     EA = BIT and PH2D, EB = BITB and PH2D (enables only in PH2D)
* RST (high) resets both integrators and presets the CMFB and level-shift nodes; CODE4..0 is the
* static trim code of both tail arrays (16 = nominal, the register's reset value).
* Wire loads between blocks are estimates, marked CW.
.subckt isldsm_core VDDA VDDD VSS INP INN VCM VREFP VREFN CLK RST CODE0 CODE1 CODE2 CODE3
+ CODE4 BIT
XBIAS ib1 ib2 ib3 VDDA VSS isldsm_bias
XCLK CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc VDDD VSS isldsm_clkgen
XI1 INP INN x1p x1n VCM VREFP VREFN ib1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ea eab eb ebb
+ RST CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VDDD VSS isldsm_int1
XI2 x1p x1n x2p x2n VCM VREFP VREFN ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ea eab eb ebb
+ RST CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VDDD VSS isldsm_int2
XCMP x2p x2n ckc ib3 BIT bitb VDDA VDDD VSS isldsm_comp
XDAC BIT bitb ph2d ph2db ea eab eb ebb VDDD VSS isldsm_dac
* ---- wire loads between blocks (estimate)
CWX1P x1p VSS 10f
CWX1N x1n VSS 10f
CWX2P x2p VSS 10f
CWX2N x2n VSS 10f
CWEA ea VSS 10f
CWEB eb VSS 10f
.ends isldsm_core
