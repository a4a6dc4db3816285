* tb_bias_startup -- isldsm_bias start-up, the answer to the review case on the zero-current state.
* (a) VDDA ramps from 0 to {vdd} in 2 us (10 Ohm source); settle_a_us = time from the start of
*     the ramp until IB1 stays within 2 % of its final value.
* (b) VDDA is up from t = 0 and the core is held in its zero-current state (pgate at VDDA, ngate
*     at VSS) by two bench-only switches that open at t0 = 5 us; settle_b_us = time from t0 until
*     IB1 stays within 2 % of its final value. A ramp can start a core through the charging
*     currents of its nodes; (b) cannot, so it tests the start-up leg itself.
* (c) control: as (b), with a third bench-only switch holding the start-up leg's output su_on at
*     VSS for the whole run (the kick device off). ib1_c_ua = IB1 of (c) at t0 + 10 us, the bias
*     core's share of the start-up; kick_needed = 1 when the core without its kick has not reached
*     half its running current by then, i.e. when (b) passes only because the start-up leg works
*     (the core's own leakage starts it within that time at most corners, not at ss_cold).
* ib1_held_na = IB1 of (b) just before t0, to show that the forced state holds (about 0);
* su_on_held_v = the start-up leg's output there (high: the kick is on).
* settle_us = the worse of (a) and (b), budget 10 us of the modulator's 20 us start-up row (an
* error above).
* A core that does not start in (a) or (b), or that settles to different currents in the two,
* prints started = 0 and an error.
* Once running (end of (b)): isu_na = the start-up leg's VDDA current (its PMOS mirror), ikick_na =
* the kick device's leakage from pgate into ngate, su_res_pct = their sum against the core's own
* current (MP3 + MP4), which must stay well below 1 % (an error above 1 %); su_on_run_v.
* Each output drives a consumer's diode NMOS (2u/1u) through an ammeter.
* Answers: architecture row isldsm_bias (start-up leg) and the specification's start-up of each
* self-biased block; run at every corner, ss_cold being the slow one.

.param t0=5u
* ---- (a) supply ramp
vsa vsai 0 pwl(0 0 2u {vdd})
rsa vsai vdda_a 10
cda vdda_a 0 1p
xa ib1a ib2a ib3a vdda_a 0 isldsm_bias
va1 ib1a d1a 0
xla1 d1a d1a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xla2 ib2a ib2a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xla3 ib3a ib3a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- (b) supply up, core forced into its zero-current state until t0
vsb vsbi 0 {vdd}
rsb vsbi vdda_b 10
cdb vdda_b 0 1p
xb ib1b ib2b ib3b vdda_b 0 isldsm_bias
vb1 ib1b d1b 0
xlb1 d1b d1b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb2 ib2b ib2b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb3 ib3b ib3b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bench-only switches on the core's internal gate nodes, closed until t0
vhold hold 0 pwl(0 1 {t0} 1 {t0+10n} 0)
shp vdda_b xb.pgate hold 0 swhold
shn xb.ngate 0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e14

* ---- (c) control: as (b), with the start-up leg's output held at VSS throughout
vsc vsci 0 {vdd}
rsc vsci vdda_c 10
cdc vdda_c 0 1p
xc ib1c ib2c ib3c vdda_c 0 isldsm_bias
vc1 ib1c d1c 0
xlc1 d1c d1c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlc2 ib2c ib2c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlc3 ib3c ib3c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
shpc vdda_c xc.pgate hold 0 swhold
shnc xc.ngate 0 hold 0 swhold
vkoff koff 0 1
skc xc.su_on 0 koff 0 swhold

.control
set num_threads=1
save i(va1) i(vb1) i(vc1) xb.pgate xb.ngate xb.su_on xb.rtop
tran 10n 60u
meas tran ifa avg i(va1) from=55u to=60u
meas tran ifb avg i(vb1) from=55u to=60u
meas tran ifc find i(vc1) at=15u
meas tran iheld avg i(vb1) from=4u to=4.9u
meas tran vsuh avg v(xb.su_on) from=4u to=4.9u
meas tran vsur avg v(xb.su_on) from=55u to=60u
let ia_ua = ifa*1e6
let ib_ua = ifb*1e6
let ib1_c_ua = ifc*1e6
echo "ib1_final_a_ua = $&ia_ua"
echo "ib1_final_b_ua = $&ib_ua"
let ib1_held_na = iheld*1e9
echo "ib1_held_na = $&ib1_held_na"
echo "su_on_held_v = $&vsuh"
echo "su_on_run_v = $&vsur"
let started = (ia_ua gt 0.25) & (ib_ua gt 0.25) & (abs(ia_ua/ib_ua - 1) lt 0.01)
echo "started = $&started"
if started = 0
* a core that does not start settles never: the figure is the whole time after the release,
* which fails the row (a failing figure, not a void run)
  echo "isldsm_bias did not start (a: $&ia_ua uA, b: $&ib_ua uA)"
  let settle_us = 55
  echo "settle_us = $&settle_us"
  quit 0
end
let kick_needed = ib1_c_ua lt 0.5*ib_ua
echo "ib1_c_ua = $&ib1_c_ua"
echo "kick_needed = $&kick_needed"
let deva = abs(i(va1)/ifa - 1)
let devb = abs(i(vb1)/ifb - 1)
meas tran ta when deva=0.02 cross=last
meas tran tb when devb=0.02 cross=last
let settle_a_us = ta*1e6
let settle_b_us = (tb - 5u)*1e6
let settle_us = settle_a_us
if settle_b_us gt settle_a_us
  let settle_us = settle_b_us
end
echo "settle_a_us = $&settle_a_us"
echo "settle_b_us = $&settle_b_us"
echo "settle_us = $&settle_us"
* residual current of the start-up leg, (b) running at its end
let isu_na = (abs(@n.xb.xmpsm.nsg13_lv_pmos[ids]) + abs(@n.xb.xmpsx.nsg13_lv_pmos[ids]))*1e9
let ikick_na = abs(@n.xb.xmnsk.nsg13_lv_nmos[ids])*1e9
let icore_na = (abs(@n.xb.xmp3.nsg13_lv_pmos[ids]) + abs(@n.xb.xmp4.nsg13_lv_pmos[ids]))*1e9
let su_res_pct = (isu_na + ikick_na)/icore_na*100
echo "isu_na = $&isu_na"
echo "ikick_na = $&ikick_na"
echo "icore_na = $&icore_na"
echo "su_res_pct = $&su_res_pct"
.endc
