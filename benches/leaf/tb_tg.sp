* tb_tg -- isldsm_tg: on-resistance over the input range and charge injection on Cs1.
* Measures: Ron of the unit switch (m=1, as used on Cs2x and Cs2d) and of the Cs1 switch (m=2)
* over vin = 0..vddd with 1 mV across the switch (DC), at vin = 0.3, 0.6, 0.9 V and at its worst;
* the settling time constant of Cs1 = 0.75 pF charged through the 1 kOhm source and the m=2 switch;
* and the pedestal that the m=2 switch leaves on Cs1 when it opens at mid-rail (1 ns gate edges).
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
xu a1 b1 en enb vddd 0 isldsm_tg m=1
ea2 a2 0 x 0 {vddd}
eb2 b2r 0 x 0 {vddd}
vm2 b2r b2 -1m
xs a2 b2 en enb vddd 0 isldsm_tg m=2

* transient: 1 kOhm source at mid-rail + 10 mV step, the m=2 switch, Cs1 = 0.75 pF (ideal cap: bench load)
vsrc src 0 pwl(0 {vddd/2} 100n {vddd/2} 101n {vddd/2+0.01})
rsrc src a3 1k
vg g3 0 pwl(0 0 2n 0 3n {vddd} 300n {vddd} 301n 0)
vgb g3b 0 pwl(0 {vddd} 2n {vddd} 3n 0 300n 0 301n {vddd})
xt a3 c3 g3 g3b vddd 0 isldsm_tg m=2
ccs c3 0 0.75p

.control
set noaskquit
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
.endc
