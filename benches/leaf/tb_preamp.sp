* tb_preamp -- isldsm_preamp: differential gain, bandwidth, output common mode and VDDA current.
* Conditions: the corner's vdd on VDDA and vddd on the load latch; input CM = VCM = vdd/2 through
* 1 kOhm per side; IBIAS 0.5 uA from an ideal source at VDDA (the bias core's PMOS mirror in the chip);
* outputs loaded by the isldsm_sal input gates (latch in reset, CLK low).
* Answers the architecture row isldsm_preamp: gain 4-10, 0.5 uA from VDDA, output CM suited to the
* StrongARM input pair; OUTP > OUTN for INP > INN and saturation without upset at +-0.65 V.
* Figures: gain (1 kHz, ac), f3db_mhz, vocm_v, vod_sat_v (at +0.65 V), i_vdda_ua.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vdd/2}
vdm vdm 0 dc 0 ac 1
* differential drive: vdm split into +-vdm/2 around VCM (bench-only controlled sources)
ep ip_src vcm vdm 0 0.5
en in_src vcm vdm 0 -0.5
rp ip_src inp 1k
rn in_src inn 1k
* IBIAS from its own supply node so that i(vdda) is the preamp's own current
vbias vbias 0 {vdd}
ib vbias ibias dc 0.5u
xdut inp inn outp outn ibias vdda 0 isldsm_preamp
* load: the StrongARM input pair, in reset
vclk clk 0 0
xload outp outn clk salp saln vddd 0 isldsm_sal

.control
set num_threads=1
op
let vocm = (v(outp) + v(outn)) / 2
let i_vdda = -i(vdda) * 1e6
let vts = v(xdut.tail)
echo "vocm_v = $&vocm"
echo "i_vdda_ua = $&i_vdda"
echo "vtail_v = $&vts"
let vib = v(ibias)
echo "vibias_v = $&vib"
ac dec 20 100 100meg
let vod = v(outp) - v(outn)
let gmag = abs(vod)
meas ac gain find gmag at=1e3
let g3 = gain / sqrt(2)
meas ac f3db when gmag=g3
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
let gain_db = 20 * log10(gain)
echo "gain_db = $&gain_db"
dc vdm -0.65 0.65 0.005
let vod = v(outp) - v(outn)
meas dc vod_sat find vod at=0.65
meas dc vod_neg find vod at=-0.65
let pol = (vod_sat gt 0.1) & (vod_neg lt -0.1)
if pol = 0
  echo "Error: preamp polarity or saturation wrong"
end
let dvod = deriv(vod)
meas dc gain_dc find dvod at=0
.endc
