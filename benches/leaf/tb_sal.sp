* tb_sal -- isldsm_sal: decision time for +50 and -50 uV at its input, both signs, energy a decision
* the latch is driven through a real isldsm_preamp, so its kickback meets the preamp's output impedance

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vdds vdds 0 {vddd}
vddl vddl 0 {vddd}
vcm vcm 0 {vdd/2}
rp vcm pin 1k
rn vcm nin 1k
ib vbias ibias dc 0.5u
xpre pin nin pop pon ibias vdda 0 isldsm_preamp
* +-25 uV in series with the preamp outputs: +50 uV in cycle 1, -50 uV in cycle 2 (changes in reset)
vop inp pop pulse(25u -25u 300n 1n 1n 389.625n 781.25n)
von inn pon pulse(-25u 25u 300n 1n 1n 389.625n 781.25n)
vclk clk_src 0 pulse(0 {vddd} 20n 1n 1n 149n 390.625n)
rclk clk_src clk 200
xdut inp inn clk outp outn vdds 0 isldsm_sal
xsr outn outp q qb vddl 0 isldsm_srlatch
cq q 0 80f
cqb qb 0 80f
.ic v(q)=0 v(qb)={vddd}
* 50 uV is below reltol x 1.2 V of the default options: Newton would settle asymmetrically and decide
* the sign by numerical residue, so this bench tightens the tolerances.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
save v(vdds) v(clk) v(outp) v(outn) v(q) v(qb) v(inp) v(inn) i(vdds)
* the run ends at 1000 ns, after the last measured window (790 ns): to 1200 ns ngspice stopped at
* 1192 ns with "timestep too small" (node vddl#branch, tt), in a cycle that nothing measures
tran 0.05n 1000n
* waveforms normalised to the supply, so that the thresholds hold at every corner
let vsup = v(vdds)
let ck = v(clk) / vsup
let outpn = v(outp) / vsup
let outnn = v(outn) / vsup
let qn = v(q) / vsup
meas tran tpos trig ck val=0.5 rise=1 targ outnn val=0.5 fall=1
meas tran tneg trig ck val=0.5 rise=2 targ outpn val=0.5 fall=1
meas tran tqp trig ck val=0.5 rise=1 targ qn val=0.5 rise=1
meas tran tqn trig ck val=0.5 rise=2 targ qn val=0.5 fall=1
* sign check at the end of each evaluation (150 ns after CLK rises)
meas tran p1 find outpn at=160n
meas tran n1 find outnn at=160n
meas tran p2 find outpn at=550n
meas tran n2 find outnn at=550n
meas tran q1 find qn at=380n
meas tran q2 find qn at=770n
let ok = (p1 gt 0.9) & (n1 lt 0.1) & (n2 gt 0.9) & (p2 lt 0.1) & (q1 gt 0.9) & (q2 lt 0.1)
if ok = 0
  echo "Error: wrong decision or polarity"
end
let wrong = 1 - ok
echo "wrong_decisions = $&wrong"
meas tran vcm_in avg v(inp) from=10n to=20n
echo "vin_cm_v = $&vcm_in"
* one full cycle of the latch alone: cycle 2 (CLK rise 2 to rise 3)
meas tran qcyc integ i(vdds) from=400n to=790.625n
meas tran iidle avg i(vdds) from=300n to=400n
let e_dec_fj = -qcyc * vsup[0] * 1e15
let i_vddd_idle_na = -iidle * 1e9
let tdec_pos_ns = tpos * 1e9
let tdec_neg_ns = tneg * 1e9
let tq_pos_ns = tqp * 1e9
let tq_neg_ns = tqn * 1e9
echo "tdec_pos_ns = $&tdec_pos_ns"
echo "tdec_neg_ns = $&tdec_neg_ns"
echo "tq_pos_ns = $&tq_pos_ns"
echo "tq_neg_ns = $&tq_neg_ns"
echo "e_dec_fj = $&e_dec_fj"
echo "i_vddd_idle_na = $&i_vddd_idle_na"
.endc
