* tb_comp -- isldsm_comp (preamp, StrongARM, SR latch) driven as in the modulator.
* Measures: decision time, 50 uV resolution after a decision of the opposite sign, kickback on the
* inputs, hold of BIT while CKC is low, the VDDA current and the VDDD power at 2.56 MHz.
* Conditions: the corner's vdd on VDDA, vddd on VDDD. INP and INN are x2 as the second integrator
* holds it: an ideal source per side around VCM = vdd/2 through 50 kOhm (the inverter amplifier's
* output resistance) with 500 fF to ground. IBIAS: 0.5 uA into the pin from a current source on its
* own supply node, bench instrumentation standing for the bias core, so that i(vdda) is the preamp's
* current alone. CKC: 2.56 MHz (T = 390.625 ns) from a 1 ns-edge source through 200 Ohm, rising
* 5 ns after each period start, high about 180 ns. BIT and BITB each loaded with 100 fF.
* Answers the architecture row of the comparator: decides 50 uV at its input within 60 ns at
* ss_cold; VDDD (with the clock generator and switch drivers) within 3 uW, VDDA 0.5 uA here.
* Cases, one a period; x2 changes at the start of PH2 (T/2 before the next CKC edge):
*   c0 -0.65 V (x2's peak), c1 +0.65 V, c2 -20 mV (overload recovery: 190 ns after the 1.3 V step
*   through the 25 ns source the pins still lag by 0.35 mV and the preamp's own 20 ns adds about
*   4 mV input-referred, lag_ovl_mv), c3 +1 mV, c4 -50 uV, c5 +50 uV, c6 -50 uV. BIT starts at 1 (.ic),
*   so every case flips BIT: c4-c6 each follow a decision of the opposite sign (hysteresis from the
*   previous decision is the fault this looks for) on pins settled to within 3 uV.
* Figures: tdec_ns (worst of the cases, CKC at 50% to BIT within 10% of its final rail),
* resolve_50uv (1 if c4-c6 give the right BIT within 60 ns of CKC), kick_mv (largest deviation of
* INP or INN from a replica of the source network with no comparator on it, while CKC switches),
* hold_ok (1 if BIT stays at its rail and keeps its decision while CKC is low), i_vdda_ua and
* p_vddd_uw (averages over c4-c6, which toggle BIT each period), vin_c4_uv.. (input at the edge),
* lag_ovl_mv (at the c2 edge, the input that gives the preamp's output at DC, less the pins' own
* voltage: what the preamp still owes 190 ns after the full-scale step, positive toward the
* previous input), gain_pre (small-signal, from the settled c5).

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
ib vbias ibias dc 0.5u
vcm vcm 0 {vdd/2}

* x2 differential value (bench-only ideal waveform), split +-1/2 around VCM by controlled sources
vxd xd 0 pwl(0 -0.65 195.3125n -0.65 196.3125n 0.65 585.9375n 0.65 586.9375n -20m
+ 976.5625n -20m 977.5625n 1m 1367.1875n 1m 1368.1875n -50u 1757.8125n -50u 1758.8125n 50u
+ 2148.4375n 50u 2149.4375n -50u)
ep srcp vcm xd 0 0.5
en srcn vcm xd 0 -0.5
* the second integrator's output: 50 kOhm and 500 fF per side
rsp srcp inp 50k
rsn srcn inn 50k
csp inp 0 500f
csn inn 0 500f
* replica of the same network with no comparator (instrumentation for the kickback figure)
rrp srcp refp 50k
rrn srcn refn 50k
crp refp 0 500f
crn refn 0 500f

vckc ckc_src 0 pulse(0 {vddd} 5n 1n 1n 179n 390.625n)
rckc ckc_src ckc 200

xdut inp inn ckc ibias bit bitb vdda vddd 0 isldsm_comp
cbit bit 0 100f
cbitb bitb 0 100f
.ic v(bit)={vddd} v(bitb)=0

* measurement windows (instrumentation, not connected to the circuit):
* wkick high from 3 ns to 192 ns of each period (both CKC edges, no x2 step);
* whold high from 190 ns to 4.5 ns into the next period (CKC low)
vwk wkick 0 pulse(0 1 3n 0.1n 0.1n 188.8n 390.625n)
vwh whold 0 pulse(0 1 190n 0.1n 0.1n 204.3n 390.625n)

* 50 uV is below reltol x 0.6 V of the default options: tighten so that numerical residue does not
* decide the sign.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
save v(xdut.pre_p) v(xdut.pre_n) v(vddd) v(ckc) v(bit) v(bitb) v(inp) v(inn) v(refp) v(refn) v(wkick) v(whold) i(vdda) i(vddd)
tran 0.05n 2734.375n
let vsup = v(vddd)
let ckn = v(ckc) / vsup
let bitn = v(bit) / vsup

* decision time per case: CKC at 50% to BIT past 90% (rising) or 10% (falling)
* (td starts each search at its period, so that a wrong case does not shift the others)
meas tran td0 trig ckn val=0.5 rise=1 targ bitn val=0.1 fall=1
meas tran td1 trig ckn val=0.5 rise=1 td=390.625n targ bitn val=0.9 rise=1 td=390.625n
meas tran td2 trig ckn val=0.5 rise=1 td=781.25n targ bitn val=0.1 fall=1 td=781.25n
meas tran td3 trig ckn val=0.5 rise=1 td=1171.875n targ bitn val=0.9 rise=1 td=1171.875n
meas tran td4 trig ckn val=0.5 rise=1 td=1562.5n targ bitn val=0.1 fall=1 td=1562.5n
meas tran td5 trig ckn val=0.5 rise=1 td=1953.125n targ bitn val=0.9 rise=1 td=1953.125n
meas tran td6 trig ckn val=0.5 rise=1 td=2343.75n targ bitn val=0.1 fall=1 td=2343.75n
let tdv = vector(7)
let tdv[0] = td0
let tdv[1] = td1
let tdv[2] = td2
let tdv[3] = td3
let tdv[4] = td4
let tdv[5] = td5
let tdv[6] = td6
let tdec_ns = vecmax(tdv) * 1e9
echo "tdec_ns = $&tdec_ns"
let tdec_50uv_ns = vecmax(tdv[4,6]) * 1e9
echo "tdec_50uv_ns = $&tdec_50uv_ns"

* the right BIT 60 ns after each CKC edge (CKC crosses 50% at i T + 5.5 ns)
meas tran b0 find bitn at=65.5n
meas tran b1 find bitn at=456.125n
meas tran b2 find bitn at=846.75n
meas tran b3 find bitn at=1237.375n
meas tran b4 find bitn at=1628n
meas tran b5 find bitn at=2018.625n
meas tran b6 find bitn at=2409.25n
let large_ok = (b0 lt 0.1) & (b1 gt 0.9) & (b2 lt 0.1) & (b3 gt 0.9)
if large_ok = 0
  echo "Error: wrong decision on a large input (c0-c3)"
end
let resolve_50uv = (b4 lt 0.1) & (b5 gt 0.9) & (b6 lt 0.1)
echo "resolve_50uv = $&resolve_50uv"

* the differential input actually at the pins at each 50 uV decision
let vid = v(inp) - v(inn)
meas tran vi4 find vid at=1567.5n
meas tran vi5 find vid at=1958.125n
meas tran vi6 find vid at=2348.75n
let vin_c4_uv = vi4 * 1e6
let vin_c5_uv = vi5 * 1e6
let vin_c6_uv = vi6 * 1e6
echo "vin_c4_uv = $&vin_c4_uv"
echo "vin_c5_uv = $&vin_c5_uv"
echo "vin_c6_uv = $&vin_c6_uv"

* kickback: deviation of each pin from the unloaded replica, in the CKC windows
let kp = abs(v(inp) - v(refp)) * v(wkick)
let kn = abs(v(inn) - v(refn)) * v(wkick)
let kd = abs(vid - (v(refp) - v(refn))) * v(wkick)
meas tran kpm max kp
meas tran knm max kn
meas tran kdm max kd
let kick_mv = max(kpm, knm) * 1e3
let kick_dm_uv = kdm * 1e6
echo "kick_mv = $&kick_mv"
echo "kick_dm_uv = $&kick_dm_uv"

* hold: while CKC is low BIT sits at a rail (bitn (1 - bitn) < 0.09, i.e. within 10%) and keeps the
* decision of the last edge (checked 1 ns before each following edge)
let hdev = bitn * (1 - bitn) * v(whold)
meas tran hmax max hdev
meas tran h1 find bitn at=394.625n
meas tran h2 find bitn at=785.25n
meas tran h3 find bitn at=1175.875n
meas tran h4 find bitn at=1566.5n
meas tran h5 find bitn at=1957.125n
meas tran h6 find bitn at=2347.75n
meas tran h7 find bitn at=2733.625n
let hold_ok = (hmax lt 0.09) & (h1 lt 0.1) & (h2 gt 0.9) & (h3 lt 0.1) & (h4 gt 0.9) & (h5 lt 0.1) & (h6 gt 0.9) & (h7 lt 0.1)
echo "hold_ok = $&hold_ok"
echo "hold_dev_max = $&hmax"

* supplies over c4-c6 (three periods, BIT toggling every period)
meas tran ia avg i(vdda) from=1562.5n to=2734.375n
meas tran id avg i(vddd) from=1562.5n to=2734.375n
let i_vdda_ua = -ia * 1e6
let p_vddd_uw = -id * vsup[0] * 1e6
echo "i_vdda_ua = $&i_vdda_ua"
echo "p_vddd_uw = $&p_vddd_uw"

* overload lag at the c2 edge, against the preamp's DC transfer (latch in reset, CKC low at DC)
let vpre = v(xdut.pre_p) - v(xdut.pre_n)
meas tran vpg find vpre at=1957.125n
meas tran vig find vid at=1957.125n
meas tran vp2 find vpre at=786.25n
meas tran vi2 find vid at=786.25n
let gpre = vpg / vig
echo "gain_pre = $&gpre"
set vi2v = "$&vi2"
set vp2v = "$&vp2"
dc vxd -0.03 0.03 0.25m
let vpre = v(xdut.pre_p) - v(xdut.pre_n)
meas dc vieq when vpre=$vp2v
let lag_ovl_mv = (vieq - $vi2v) * 1e3
echo "lag_ovl_mv = $&lag_ovl_mv"
.endc
