* startup -- power-up of the whole modulator (isldsm_core), the start-up row (settle_us <= 20 us).
* Two cases in one run, each a whole modulator on the architecture's bench conditions, clocks
* running, code 16 (the register's reset value: CODE4 tied to the chip's VDDA), INP = INN = VCM,
* every node from zero (uic):
*  (a) VDDA and VDDD ramp from 0 to their corner values in 2 us; RST is held during the ramp.
*  (b) the supplies are up from the start, but the bias core is held in its zero-current state
*      (its PMOS gates at VDDA, its NMOS gates at VSS) by two bench-only switches, with RST held,
*      until t0 = 3 us, then released. A ramp can start a self-biased core through the charging
*      currents of its nodes; (b) cannot, so it shows the start-up leg itself (the second design
*      review, case 2).
* Each quantity is read once a cycle, at the end of PH2 (381 ns into the cycle), so the switching
* edges do not count. A case has settled from the first cycle after which amp1's and amp2's bias
* (their IBIAS pins: each VBN plus its replica PMOS's source-gate voltage, printed as op_vbn*) stay
* within 2 % and the output common modes of x1 and x2 within 10 mV of their means over the last
* five cycles (of 61). settle_a_us counts from the start of the ramp, settle_b_us from t0;
* settle_us is the worse.
* Prints the settled operating points beside them (R4).
.param t0=3u tstop=24u tclk=390.625n
* the default truncation-error factor: with trtol 30 the power-up from zero stops with
* "timestep too small" (see the note on whole-chip transients)
.option trtol=7
.include $ROOT/spice/isldsm_int1.sp
.include $ROOT/spice/isldsm_int2.sp
.include $ROOT/spice/isldsm_comp.sp
.include $ROOT/spice/isldsm_core.sp

* ---- case (a): supply ramp
vaa vaas 0 pwl(0 0 2u {vdd})
raa vaas vdda_a 1
vda vdas 0 pwl(0 0 2u {vddd})
rda vdas vddd_a 1
vcma vcmas 0 pwl(0 0 2u {vdd/2})
rcma vcmas vcm_a 1k
ccma vcm_a 0 20p
vrpa vrpas 0 pwl(0 0 2u {vdd/2+0.25})
rrpa vrpas vrefp_a 1k
crpa vrefp_a 0 20p
vrna vrnas 0 pwl(0 0 2u {vdd/2-0.25})
rrna vrnas vrefn_a 1k
crna vrefn_a 0 20p
rinpa vcmas inp_a 1k
rinna vcmas inn_a 1k
vclka clkas 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
rclka clkas clk_a 200
vrsta rst_a 0 pwl(0 0 2u {vddd} 2.001u 0)
xa vdda_a vddd_a 0 inp_a inn_a vcm_a vrefp_a vrefn_a clk_a rst_a 0 0 0 0 vdda_a bit_a isldsm_core
cbita bit_a 0 20f

* ---- case (b): supplies up, bias core held at zero current until t0
vab vdda_b 0 {vdd}
vdb vddd_b 0 {vddd}
vcmb vcmbs 0 {vdd/2}
rcmb vcmbs vcm_b 1k
ccmb vcm_b 0 20p
vrpb vrpbs 0 {vdd/2+0.25}
rrpb vrpbs vrefp_b 1k
crpb vrefp_b 0 20p
vrnb vrnbs 0 {vdd/2-0.25}
rrnb vrnbs vrefn_b 1k
crnb vrefn_b 0 20p
rinpb vcmbs inp_b 1k
rinnb vcmbs inn_b 1k
vclkb clkbs 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
rclkb clkbs clk_b 200
vrstb rst_b 0 pwl(0 {vddd} {t0} {vddd} {t0+1n} 0)
xb vdda_b vddd_b 0 inp_b inn_b vcm_b vrefp_b vrefn_b clk_b rst_b 0 0 0 0 vdda_b bit_b isldsm_core
cbitb bit_b 0 20f
* bench-only switches (instrumentation) holding the bias core's zero-current state until t0
vhold hold 0 pwl(0 1 {t0} 1 {t0+10n} 0)
shp vdda_b xb.xbias.pgate hold 0 swhold
shn xb.xbias.ngate 0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e14

.control
save v(xa.ib1) v(xa.ib2) v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n)
+ v(xb.ib1) v(xb.ib2) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
tran 3.125n 24u 0 20n uic
* uniform samples 3.125 ns apart: a cycle is 125 samples, its end of PH2 sample 122
linearize v(xa.ib1) v(xa.ib2) v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n) v(xb.ib1) v(xb.ib2) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
let b1a = v(xa.ib1)
let b2a = v(xa.ib2)
let c1a = (v(xa.x1p) + v(xa.x1n))/2
let c2a = (v(xa.x2p) + v(xa.x2n))/2
let b1b = v(xb.ib1)
let b2b = v(xb.ib2)
let c1b = (v(xb.x1p) + v(xb.x1n))/2
let c2b = (v(xb.x2p) + v(xb.x2n))/2
* final values: means of the samples of the last five cycles
let f1a = 0
let f2a = 0
let g1a = 0
let g2a = 0
let f1b = 0
let f2b = 0
let g1b = 0
let g2b = 0
let k = 56
while k < 61
  let i = k*125 + 122
  let f1a = f1a + b1a[i]/5
  let f2a = f2a + b2a[i]/5
  let g1a = g1a + c1a[i]/5
  let g2a = g2a + c2a[i]/5
  let f1b = f1b + b1b[i]/5
  let f2b = f2b + b2b[i]/5
  let g1b = g1b + c1b[i]/5
  let g2b = g2b + c2b[i]/5
  let k = k + 1
end
echo "op_vbn1_a_v = $&f1a"
echo "op_vbn2_a_v = $&f2a"
echo "op_x1cm_a_v = $&g1a"
echo "op_x2cm_a_v = $&g2a"
echo "op_vbn1_b_v = $&f1b"
echo "op_vbn2_b_v = $&f2b"
echo "op_x1cm_b_v = $&g1b"
echo "op_x2cm_b_v = $&g2b"
if (f1a lt 0.1) | (f2a lt 0.1) | (f1b lt 0.1) | (f2b lt 0.1)
  echo "Error: a bias core did not start (VBN below 0.1 V at the end)"
  quit 1
end
* the last cycle at which each case was outside a band
let la = -1
let lb = -1
let k = 0
while k < 61
  let i = k*125 + 122
  if (abs(b1a[i]/f1a - 1) gt 0.02) | (abs(b2a[i]/f2a - 1) gt 0.02) | (abs(c1a[i] - g1a) gt 0.01) | (abs(c2a[i] - g2a) gt 0.01)
    let la = k
  end
  if (abs(b1b[i]/f1b - 1) gt 0.02) | (abs(b2b[i]/f2b - 1) gt 0.02) | (abs(c1b[i] - g1b) gt 0.01) | (abs(c2b[i] - g2b) gt 0.01)
    let lb = k
  end
  let k = k + 1
end
let settle_a_us = ((la + 1)*390.625e-9 + 381.25e-9)*1e6
let settle_b_us = ((lb + 1)*390.625e-9 + 381.25e-9 - 3e-6)*1e6
let settle_us = settle_a_us
if settle_b_us gt settle_a_us
  let settle_us = settle_b_us
end
echo "settle_a_us = $&settle_a_us"
echo "settle_b_us = $&settle_b_us"
echo "settle_us = $&settle_us"
.endc
.end
