v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -600 -700 0 0 {name=p1 lab=IB1}
C {devices/opin.sym} -600 -660 0 0 {name=p2 lab=IB2}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=IB3}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 -540 0 0 {name=p5 lab=VSS}
T {isldsm_bias -- subthreshold beta-multiplier on rppd, with a start-up leg that turns itself off.
Core: MN1 (diode) and MN2 (8x MN1, source on R1) in weak inversion; MP3/MP4 a 1:1 long-L mirror.
The loop sets I = n UT ln(8) / R1 = about 0.25 uA per branch (n UT ln8 = 64 mV on R1 = 250 kOhm).
Outputs: MPO1..3, 2 fingers each of the core PMOS = 2 x 0.25 = 0.5 uA sourced out of IB1..IB3
into a consumer's diode NMOS; pin from 0.25 V to VDDA-0.35 V.
Start-up: a ratio detector of two small copies of MN1 on NGATE, MNSA (source on VSS) against
MNSB (source on RTOP) mirrored 1:3 by MPSM/MPSX. At zero current RTOP = 0, 3 x MNSB beats MNSA,
SU_ON goes high and MNSK kicks current from PGATE into NGATE. Running, RTOP = n UT ln8 divides
MNSB's current by 8 (3/8 of MNSA's), SU_ON falls to about 20 mV, below NGATE: MNSK is off.
The state is set by the 3:1 ratio of two equal devices, not by a weak pull-up; the leg's current is a
copy of the core's. At the deepest zero (ss_cold, pA) MNSK's gate leakage holds SU_ON to 0.72 V.
tt, 1.2 V, 27 C (schematic): IB = 0.51 uA each, block 2.05 uA from VDDA of which the core 0.51 uA.
Start-up leg running: 1.0 nA at tt, 0.6-1.8 nA over corners, 0.14-0.35 % of the core.
Start-up (tb_bias_startup, settle to 2 %): 3.2 us at tt from a 2 us supply ramp, 1.1 us from
the forced zero state (1.0-1.2 us over corners); worst 3.6 us of the five corners (sf_hot, ramp).
IB over 1.08-1.32 V and 0-70 C at each process: -12.7 % / +18.1 % worst (ss), supply alone -4.3 % / +3.7 % (tb_bias).
Benches: benches/leaf/tb_bias.sp, benches/leaf/tb_bias_startup.sp} -600 -1100 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -700 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=1u l=6u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l2 lab=ngate}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDDA}
T {MP3/MP4: 1u/6u, moderate inversion (Vsg 0.5 V),\nlong L for supply rejection and matching;\nVov small so the outputs keep 0.35 V headroom} 60 -720 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -700 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=1u l=6u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l6 lab=pgate}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l8 lab=VDDA}
C {devices/nmos4.sym} 0 -450 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=5u l=1u m=1 extra="ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l11 lab=ngate}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l12 lab=VSS}
T {MN1: 5u/1u, IC about 0.1 at 0.25 uA (weak inversion)} 60 -470 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 -450 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=40u l=1u m=1 extra="ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l14 lab=rtop}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l15 lab=ngate}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l16 lab=VSS}
T {MN2: K = 8 (8 fingers of MN1), ln8 sets dVgs;\nas/ad/ps/pd by the kit rule for ng=8} 460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=10 m=1}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l18 lab=VSS}
T {R1: rppd 0.5u wide, 11 x 50u segments (b=10),\nabout 250 kOhm; sets I = n UT ln8 / R1} 480 -320 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 -700 0 0 {name=MPO1 model=sg13_lv_pmos spiceprefix=X w=2u l=6u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l20 lab=IB1}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l22 lab=VDDA}
T {MPO1..3: 2 fingers of the core PMOS\n(1:2, 0.5 uA), separate instances} 860 -720 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1100 -700 0 0 {name=MPO2 model=sg13_lv_pmos spiceprefix=X w=2u l=6u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l24 lab=IB2}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l25 lab=pgate}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l26 lab=VDDA}
C {devices/pmos4.sym} 1400 -700 0 0 {name=MPO3 model=sg13_lv_pmos spiceprefix=X w=2u l=6u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l28 lab=IB3}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l29 lab=pgate}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l30 lab=VDDA}
C {devices/pmos4.sym} 0 -100 0 0 {name=MPSM model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l32 lab=su_m}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l33 lab=su_m}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l34 lab=VDDA}
T {MPSM/MPSX: 1:3 PMOS mirror (MPSX m=3), 0.3u/2u, copies 3x MNSB's\ncurrent onto SU_ON; L=2u keeps its leakage low.\nRunning: 0.25 nA in MPSM, 0.74 nA in MPSX (tb_bias_startup, tt)} 60 -120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -100 0 0 {name=MPSX model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u m=3 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l36 lab=su_on}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l37 lab=su_m}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l38 lab=VDDA}
C {devices/nmos4.sym} 0 140 0 0 {name=MNSB model=sg13_lv_nmos spiceprefix=X w=0.15u l=40u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 20 110 0 0 {name=l39 lab=su_m}
C {devices/lab_pin.sym} 20 170 0 0 {name=l40 lab=rtop}
C {devices/lab_pin.sym} -20 140 0 0 {name=l41 lab=ngate}
C {devices/lab_pin.sym} 20 140 0 1 {name=l42 lab=VSS}
T {MNSB: one unit, 0.15u/40u, on NGATE with its source on RTOP.
At zero current RTOP = 0: through the 1:3 mirror SU_ON gets 3x MNSA's
current and goes high (0.72 V at ss_cold, 1.08 V at tt, forced zero state).
Running, RTOP = n UT ln8 divides it by 8: 3/8 of MNSA's, SU_ON goes low.
Flips at RTOP = n UT ln3 (about half the running current): a ratio of
two copies of MN1, so no weak pull-up or leakage race decides it.
L=40u: a 1/700 copy of MN1 keeps the leg near 1 nA running} 60 120 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 140 0 0 {name=MNSA model=sg13_lv_nmos spiceprefix=X w=0.15u l=40u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 420 110 0 0 {name=l43 lab=su_on}
C {devices/lab_pin.sym} 420 170 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 380 140 0 0 {name=l45 lab=ngate}
C {devices/lab_pin.sym} 420 140 0 1 {name=l46 lab=VSS}
T {MNSA: one unit, 0.15u/40u, on NGATE, source on VSS;\nrunning it holds SU_ON at 15-25 mV (tb_bias_startup, all corners)} 460 160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 420 0 0 {name=MNSK model=sg13_lv_nmos spiceprefix=X w=0.15u l=1u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 420 390 0 0 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 420 450 0 0 {name=l52 lab=ngate}
C {devices/lab_pin.sym} 380 420 0 0 {name=l53 lab=su_on}
C {devices/lab_pin.sym} 420 420 0 1 {name=l54 lab=VSS}
T {MNSK: kick from PGATE into NGATE, on at zero current (SU_ON high):
pulls the PMOS gates down and lifts MN1's gate at once.
Running its gate sits 80-220 mV below its source (NGATE): off,
0.22 nA at ff_hot. 0.15u/1u: the smallest gate, since its gate
leakage is what SU_ON's pA pull-up must lift at ss_cold} 460 400 0 0 0.2 0.2 {}
T {estimated wire load, replaced by extraction} 800 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 800 -100 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l55 lab=pgate}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 920 -100 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l57 lab=ngate}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1040 -100 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l59 lab=rtop}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 1160 -100 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 1160 -130 0 0 {name=l61 lab=su_on}
C {devices/lab_pin.sym} 1160 -70 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 1280 -100 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l63 lab=su_m}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l64 lab=VSS}
