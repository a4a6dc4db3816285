* amp1_cm -- isldsm_amp1 in the first integrator's switched-capacitor loop with zero input: output
* common mode against VCM once its CMFB has settled (the architecture's 30 mV, every corner).
* Ci1 (1.875 pF) from each output back to its input, Cs1 (0.75 pF) with its top plate at VICM in PH1
* and on the summing node in PH2, its bottom plate at VCM; Cs2x (0.4 pF) of the next stage as load.
* RST ties the summing nodes to VICM and the outputs to VCM for 5 cycles, as in isldsm_int1.
* Clocks at 2.56 MHz, 5 ns gaps, 1 ns edges through 200 Ohm; IBIAS 0.5 uA from a current source in
* place of the bias core; VCM = vdd/2 from 1 kOhm with 20 pF at the pin; code 16.
* cm_err_mv = |mean of (OUTP + OUTN)/2 over the last cycle - VCM| after 40 cycles; out_dm_mv and vicm_v
* are printed beside it.

.param tclk=390.625n trst={5*tclk}
vdda vdda 0 {vdd}
vref vcmi 0 {vdd/2}
rref vcmi vcm 1k
cref vcm 0 20p
ibias vdda ibias 0.5u

* clocks and reset
vp1 p1s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-6n} {tclk})
vp1b p1bs 0 pulse({vddd} 0 0 1n 1n {tclk/2-6n} {tclk})
vp2 p2s 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-6n} {tclk})
vp2b p2bs 0 pulse({vddd} 0 {tclk/2} 1n 1n {tclk/2-6n} {tclk})
vrs rsts 0 pwl(0 {vddd} {trst} {vddd} {trst+1n} 0)
rp1 p1s ph1 200
rp1b p1bs ph1b 200
rp2 p2s ph2 200
rp2b p2bs ph2b 200
rrs rsts rst 200

* code 16
vc4 code4 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0

xa spp spn outp outn vcm vicm ibias ph1 ph1b ph2 ph2b rst code0 code1 code2 code3 code4 vdda 0 isldsm_amp1

* integrator around it: spp -> outn, spn -> outp
xcip spp outn cap_cmim w=9e-6 l=9e-6 m=15
xcin spn outp cap_cmim w=9e-6 l=9e-6 m=15
xcsp vcm tpp cap_cmim w=9e-6 l=9e-6 m=6
xcsn vcm tpn cap_cmim w=9e-6 l=9e-6 m=6
xs1pn tpp ph1 vicm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1pp tpp ph1b vicm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2pn tpp ph2 spp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2pp tpp ph2b spp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1nn tpn ph1 vicm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1np tpn ph1b vicm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2nn tpn ph2 spn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2np tpn ph2b spn vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsp spp rst vicm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn spn rst vicm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrop outp rst vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xron outn rst vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* next stage's sampling capacitors (bench load)
cl2p outp vcm 0.4p
cl2n outn vcm 0.4p

.control
save v(outp) v(outn) v(vcm) v(vicm)
* 45 and 44 clock periods
tran 1n 17.578125u 0 2n
let vcmo = (v(outp) + v(outn))/2 - v(vcm)
let vdm = v(outp) - v(outn)
meas tran cm avg vcmo from=17.1875u to=17.578125u
meas tran dm avg vdm from=17.1875u to=17.578125u
meas tran vi avg v(vicm) from=17.1875u to=17.578125u
let cm_err_mv = abs(cm)*1e3
let out_dm_mv = dm*1e3
echo "cm_err_mv = $&cm_err_mv"
echo "out_dm_mv = $&out_dm_mv"
echo "vicm_v = $&vi"
.endc
.end
