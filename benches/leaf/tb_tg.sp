* tb_tg -- the switches: isldsm_tg (CMOS pair) and the single-device isldsm_swn and isldsm_swp.
* Measures: Ron of the unit transmission gate (as used on Cs2x) and of the Cs1 input switch (two
* unit gates in parallel, two instances) over vin = 0..vddd with 1 mV across the switch (DC), at
* vin = 0.3, 0.6, 0.9 V and at its worst; the settling time constant of Cs1 = 0.75 pF charged through
* the 1 kOhm source and the Cs1 switch; and the pedestal that the Cs1 switch leaves on Cs1 when it
* opens at mid-rail (1 ns gate edges).
* Single devices, each at the highest voltage it passes in the modulator: isldsm_swn at 0.45 V (top
* plates and the summing-node resets: VICM is 0.31-0.40 V over the corners), at vdd/2 (the output
* resets to VCM, held for many cycles) and at VREFN = vdd/2 - 0.25; isldsm_swp at VREFP = vdd/2 + 0.25.
* rc_top_ns = (1 kOhm + Ron at 0.45 V) x 0.75 pF, rc_ref_ns = (1 kOhm + the larger Ron at VREFP,
* VREFN) x 0.75 pF; ped_top_mv: the pedestal that isldsm_swn
* leaves on 0.75 pF when it opens at 0.4 V (a top plate at VICM), ped_top_tg_mv the same for a unit
* transmission gate there (the switch it replaces), both common mode on the two sides.
* Conditions: the corner's vddd and temperature (EN = vddd, ENB = 0 for the DC part).
* Budget (architecture, Timing): Ron x C <= 4 ns with the 1 kOhm source on Cs1, i.e. Ron <= ~4 kOhm
* over 0..vddd at ss_cold; here rc_cs1_ns = (1 kOhm + worst Ron) x 0.75 pF.

vdd vddd 0 {vddd}
ven en 0 {vddd}
venb enb 0 0

* DC: vin = x * vddd, x swept 0..1; B held 1 mV below A
vx x 0 0
ea1 a1 0 x 0 {vddd}
eb1 b1r 0 x 0 {vddd}
vm1 b1r b1 -1m
xu a1 b1 en enb vddd 0 isldsm_tg
ea2 a2 0 x 0 {vddd}
eb2 b2r 0 x 0 {vddd}
vm2 b2r b2 -1m
xsa a2 b2 en enb vddd 0 isldsm_tg
xsb a2 b2 en enb vddd 0 isldsm_tg

* single devices at fixed voltages, 1 mV across (DC operating point)
vn1 n1a 0 0.45
vmn1 n1a n1b 1m
xn1 n1b n1c en 0 isldsm_swn
vn1c n1c 0 0.45
vn2 n2a 0 {vdd/2}
vmn2 n2a n2b 1m
xn2 n2b n2c en 0 isldsm_swn
vn2c n2c 0 {vdd/2}
vn3 n3a 0 {vdd/2-0.25}
vmn3 n3a n3b 1m
xn3 n3b n3c en 0 isldsm_swn
vn3c n3c 0 {vdd/2-0.25}
vp4 p4a 0 {vdd/2+0.25}
vmp4 p4a p4b 1m
xp4 p4b p4c enb vddd isldsm_swp
vp4c p4c 0 {vdd/2+0.25}

* transient: 1 kOhm source at mid-rail + 10 mV step, the Cs1 switch, Cs1 = 0.75 pF (ideal cap: bench load)
vsrc src 0 pwl(0 {vddd/2} 100n {vddd/2} 101n {vddd/2+0.01})
rsrc src a3 1k
vg g3 0 pwl(0 0 2n 0 3n {vddd} 300n {vddd} 301n 0)
vgb g3b 0 pwl(0 {vddd} 2n {vddd} 3n 0 300n 0 301n {vddd})
xta a3 c3 g3 g3b vddd 0 isldsm_tg
xtb a3 c3 g3 g3b vddd 0 isldsm_tg
* top plate at VICM: 0.4 V through 1 kOhm, isldsm_swn and a unit transmission gate, 0.75 pF each
vtop top 0 0.4
rtop1 top a5 1k
xt5 a5 c5 g3 0 isldsm_swn
c5 c5 0 0.75p
rtop2 top a6 1k
xt6 a6 c6 g3 g3b vddd 0 isldsm_tg
c6 c6 0 0.75p
ccs c3 0 0.75p

.control
set noaskquit
op
let rn_vicm = 1m/abs(i(vmn1))
let rn_vcm = 1m/abs(i(vmn2))
let rn_vrefn = 1m/abs(i(vmn3))
let rp_vrefp = 1m/abs(i(vmp4))
let rref = rn_vrefn
if rp_vrefp gt rref
  let rref = rp_vrefp
end
let ron_swn_vicm_kohm = rn_vicm/1k
let ron_swn_vcm_kohm = rn_vcm/1k
let ron_swn_vrefn_kohm = rn_vrefn/1k
let ron_swp_vrefp_kohm = rp_vrefp/1k
let rc_top_ns = (1k + rn_vicm)*0.75p*1e9
let rc_ref_ns = (1k + rref)*0.75p*1e9
echo "ron_swn_vicm_kohm = $&ron_swn_vicm_kohm"
echo "ron_swn_vcm_kohm = $&ron_swn_vcm_kohm"
echo "ron_swn_vrefn_kohm = $&ron_swn_vrefn_kohm"
echo "ron_swp_vrefp_kohm = $&ron_swp_vrefp_kohm"
echo "rc_top_ns = $&rc_top_ns"
echo "rc_ref_ns = $&rc_ref_ns"
dc vx 0 1 0.005
let ru = 1m/abs(i(vm1))
let rs = 1m/abs(i(vm2))
let va = v(a1)
meas dc ron_unit_max max ru
meas dc ron_unit_03 find ru when va=0.3
meas dc ron_unit_06 find ru when va=0.6
meas dc ron_unit_09 find ru when va=0.9
meas dc ron_cs1_max max rs
meas dc ron_cs1_03 find rs when va=0.3
meas dc ron_cs1_06 find rs when va=0.6
meas dc ron_cs1_09 find rs when va=0.9
let rcmax_k = ron_cs1_max/1k
let rc_ns = (1k + ron_cs1_max)*0.75p*1e9
let ru_max_k = ron_unit_max/1k
let ru3 = ron_unit_03/1k
let ru6 = ron_unit_06/1k
let ru9 = ron_unit_09/1k
let rs3 = ron_cs1_03/1k
let rs6 = ron_cs1_06/1k
let rs9 = ron_cs1_09/1k
echo "ron_unit_max_kohm = $&ru_max_k"
echo "ron_unit_03_kohm = $&ru3"
echo "ron_unit_06_kohm = $&ru6"
echo "ron_unit_09_kohm = $&ru9"
echo "ron_cs1_max_kohm = $&rcmax_k"
echo "ron_cs1_03_kohm = $&rs3"
echo "ron_cs1_06_kohm = $&rs6"
echo "ron_cs1_09_kohm = $&rs9"
echo "rc_cs1_ns = $&rc_ns"
tran 0.05n 400n
* time constant: from the input step (100.5 ns mid-edge) to 63.2% of the 10 mV step on Cs1
meas tran vbase find v(c3) at=99n
meas tran tau_end when v(c3)=vbase+6.32m rise=1 from=100n
* pedestal: voltage on Cs1 after opening (at 330 ns) against before (at 299 ns)
meas tran vclosed find v(c3) at=299n
meas tran vopen find v(c3) at=330n
let tau_ns = (tau_end - 100.5n)*1e9
let ped_mv = (vopen - vclosed)*1e3
echo "tau_cs1_ns = $&tau_ns"
echo "pedestal_mv = $&ped_mv"
meas tran v5c find v(c5) at=299n
meas tran v5o find v(c5) at=330n
meas tran v6c find v(c6) at=299n
meas tran v6o find v(c6) at=330n
let ped_top_mv = (v5o - v5c)*1e3
let ped_top_tg_mv = (v6o - v6c)*1e3
echo "ped_top_mv = $&ped_top_mv"
echo "ped_top_tg_mv = $&ped_top_tg_mv"
.endc
