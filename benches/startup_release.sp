* startup_release -- start-up of the whole modulator (isldsm_core) from the bias core's zero-current
* state: case (b) of the start-up row (settle_us <= 20 us; tcl/startup.tcl runs both cases and
* prints the worse). A whole modulator on the architecture's bench conditions, clocks running,
* code 16 (CODE4 tied to the chip's VDDA), INP = INN = VCM, every node from zero (uic). The
* supplies are up from the start, but the bias core is held in its zero-current state (its PMOS
* gates at VDDA, its NMOS gates at VSS) by two bench-only switches, with RST held, until
* t0 = 3 us, then released. A ramp can start a self-biased core through the charging currents of
* its nodes; this case cannot, so it shows the start-up leg itself (the second design review,
* case 2).
* Each quantity is read once a cycle, at the end of PH2 (381 ns into the cycle). The case has
* settled from the first cycle after which amp1's and amp2's bias (their IBIAS pins, printed as
* op_vbn*) stay within 2 % and the output common modes of x1 and x2 within 10 mV of their means
* over the last five cycles (of 61). settle_b_us counts from t0.
* Prints the settled operating point beside it (R4).
.param t0=3u tstop=24u tclk=390.625n
* the default truncation-error factor: with trtol 30 the power-up from zero stops with
* "timestep too small" (see the note on whole-chip transients)
.option trtol=7
.include $ROOT/spice/isldsm_int1.sp
.include $ROOT/spice/isldsm_int2.sp
.include $ROOT/spice/isldsm_comp.sp
.include $ROOT/spice/isldsm_core.sp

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
save v(xb.ib1) v(xb.ib2) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
tran 3.125n 24u 0 20n uic
* uniform samples 3.125 ns apart: a cycle is 125 samples, its end of PH2 sample 122
linearize v(xb.ib1) v(xb.ib2) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
let b1 = v(xb.ib1)
let b2 = v(xb.ib2)
let c1 = (v(xb.x1p) + v(xb.x1n))/2
let c2 = (v(xb.x2p) + v(xb.x2n))/2
* final values: means of the samples of the last five cycles
let f1 = 0
let f2 = 0
let g1 = 0
let g2 = 0
let k = 56
while k < 61
  let i = k*125 + 122
  let f1 = f1 + b1[i]/5
  let f2 = f2 + b2[i]/5
  let g1 = g1 + c1[i]/5
  let g2 = g2 + c2[i]/5
  let k = k + 1
end
echo "op_vbn1_b_v = $&f1"
echo "op_vbn2_b_v = $&f2"
echo "op_x1cm_b_v = $&g1"
echo "op_x2cm_b_v = $&g2"
if (f1 lt 0.1) | (f2 lt 0.1)
  echo "Error: the bias core did not start (VBN below 0.1 V at the end)"
  quit 1
end
* the last cycle at which the case was outside a band
let la = -1
let k = 0
while k < 61
  let i = k*125 + 122
  if (abs(b1[i]/f1 - 1) gt 0.02) | (abs(b2[i]/f2 - 1) gt 0.02) | (abs(c1[i] - g1) gt 0.01) | (abs(c2[i] - g2) gt 0.01)
    let la = k
  end
  let k = k + 1
end
let settle_b_us = ((la + 1)*390.625e-9 + 381.25e-9 - 3e-6)*1e6
echo "settle_b_us = $&settle_b_us"
.endc
.end