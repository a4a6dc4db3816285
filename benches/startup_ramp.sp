* startup_ramp -- power-up of the whole modulator (isldsm_core) from a supply ramp: case (a) of
* the start-up row (settle_us <= 20 us; tcl/startup.tcl runs both cases and prints the worse).
* A whole modulator on the architecture's bench conditions, clocks running, code 16 (the
* register's reset value: CODE4 tied to the chip's VDDA), INP = INN = VCM, every node from zero
* (uic). VDDA and VDDD ramp from 0 to their corner values in 2 us; RST is held during the ramp.
* Each quantity is read once a cycle, at the end of PH2 (381 ns into the cycle), so the switching
* edges do not count. The case has settled from the first cycle after which amp1's and amp2's
* bias (their IBIAS pins: each VBN plus its replica PMOS's source-gate voltage, printed as
* op_vbn*) stay within 2 % and the output common modes of x1 and x2 within 10 mV of their means
* over the last five cycles (of 61). settle_a_us counts from the start of the ramp.
* Prints the settled operating point beside it (R4).
* One case a run: each case is a whole modulator of its own, so the two share no matrix and no
* time steps (see the note on whole-chip transients).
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

.control
save v(xa.ib1) v(xa.ib2) v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n)
tran 3.125n 24u 0 20n uic
* uniform samples 3.125 ns apart: a cycle is 125 samples, its end of PH2 sample 122
linearize v(xa.ib1) v(xa.ib2) v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n)
let b1 = v(xa.ib1)
let b2 = v(xa.ib2)
let c1 = (v(xa.x1p) + v(xa.x1n))/2
let c2 = (v(xa.x2p) + v(xa.x2n))/2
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
echo "op_vbn1_a_v = $&f1"
echo "op_vbn2_a_v = $&f2"
echo "op_x1cm_a_v = $&g1"
echo "op_x2cm_a_v = $&g2"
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
let settle_a_us = ((la + 1)*390.625e-9 + 381.25e-9)*1e6
echo "settle_a_us = $&settle_a_us"
.endc
.end