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
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=CODE0}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} -600 -420 0 0 {name=p8 lab=CODE2}
C {devices/ipin.sym} -600 -380 0 0 {name=p9 lab=CODE3}
C {devices/ipin.sym} -600 -340 0 0 {name=p10 lab=CODE4}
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
C {devices/pmos4.sym} 0 -700 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=4.2u l=6u m=1 extra="ng=14 as=0.765p ad=0.765p ps=9.6u pd=9.6u"}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l2 lab=ngate}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDDA}
T {MP3/MP4: 14 fingers of 0.3u/6u, the output arrays' unit,\nso an output at code 16 (28 units) is 2 x the core;\nlong L for supply rejection and matching} 60 -720 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -700 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=4.2u l=6u m=1 extra="ng=14 as=0.765p ad=0.765p ps=9.6u pd=9.6u"}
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
C {devices/pmos4.sym} 800 -700 0 0 {name=MPO1B model=sg13_lv_pmos spiceprefix=X w=3.6u l=6u m=1 extra="ng=12 as=0.663p ad=0.663p ps=8.32u pd=8.32u"}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l102 lab=IB1}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l103 lab=pgate}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l104 lab=VDDA}
C {devices/pmos4.sym} 1000 -700 0 0 {name=MPO1C0 model=sg13_lv_pmos spiceprefix=X w=0.3u l=6u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l106 lab=IB1}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l107 lab=pg0}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l108 lab=VDDA}
C {devices/pmos4.sym} 1200 -700 0 0 {name=MPO1C1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=6u m=1 extra="ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u"}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l110 lab=IB1}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l111 lab=pg1}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l112 lab=VDDA}
C {devices/pmos4.sym} 1400 -700 0 0 {name=MPO1C2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=6u m=1 extra="ng=4 as=0.255p ad=0.255p ps=3.2u pd=3.2u"}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l114 lab=IB1}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l115 lab=pg2}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l116 lab=VDDA}
C {devices/pmos4.sym} 1600 -700 0 0 {name=MPO1C3 model=sg13_lv_pmos spiceprefix=X w=2.4u l=6u m=1 extra="ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u"}
C {devices/lab_pin.sym} 1620 -730 0 0 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l118 lab=IB1}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l119 lab=pg3}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l120 lab=VDDA}
C {devices/pmos4.sym} 1800 -700 0 0 {name=MPO1C4 model=sg13_lv_pmos spiceprefix=X w=4.8u l=6u m=1 extra="ng=16 as=0.867p ad=0.867p ps=10.88u pd=10.88u"}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l122 lab=IB1}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l123 lab=pg4}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l124 lab=VDDA}
C {devices/pmos4.sym} 2300 -700 0 0 {name=MPO2B model=sg13_lv_pmos spiceprefix=X w=3.6u l=6u m=1 extra="ng=12 as=0.663p ad=0.663p ps=8.32u pd=8.32u"}
C {devices/lab_pin.sym} 2320 -730 0 0 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 2320 -670 0 0 {name=l126 lab=IB2}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l127 lab=pgate}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l128 lab=VDDA}
C {devices/pmos4.sym} 2500 -700 0 0 {name=MPO2C0 model=sg13_lv_pmos spiceprefix=X w=0.3u l=6u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2520 -730 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 2520 -670 0 0 {name=l130 lab=IB2}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l131 lab=pg0}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l132 lab=VDDA}
C {devices/pmos4.sym} 2700 -700 0 0 {name=MPO2C1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=6u m=1 extra="ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u"}
C {devices/lab_pin.sym} 2720 -730 0 0 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 2720 -670 0 0 {name=l134 lab=IB2}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l135 lab=pg1}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l136 lab=VDDA}
C {devices/pmos4.sym} 2900 -700 0 0 {name=MPO2C2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=6u m=1 extra="ng=4 as=0.255p ad=0.255p ps=3.2u pd=3.2u"}
C {devices/lab_pin.sym} 2920 -730 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 2920 -670 0 0 {name=l138 lab=IB2}
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l139 lab=pg2}
C {devices/lab_pin.sym} 2920 -700 0 1 {name=l140 lab=VDDA}
C {devices/pmos4.sym} 3100 -700 0 0 {name=MPO2C3 model=sg13_lv_pmos spiceprefix=X w=2.4u l=6u m=1 extra="ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u"}
C {devices/lab_pin.sym} 3120 -730 0 0 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 3120 -670 0 0 {name=l142 lab=IB2}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l143 lab=pg3}
C {devices/lab_pin.sym} 3120 -700 0 1 {name=l144 lab=VDDA}
C {devices/pmos4.sym} 3300 -700 0 0 {name=MPO2C4 model=sg13_lv_pmos spiceprefix=X w=4.8u l=6u m=1 extra="ng=16 as=0.867p ad=0.867p ps=10.88u pd=10.88u"}
C {devices/lab_pin.sym} 3320 -730 0 0 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 3320 -670 0 0 {name=l146 lab=IB2}
C {devices/lab_pin.sym} 3280 -700 0 0 {name=l147 lab=pg4}
C {devices/lab_pin.sym} 3320 -700 0 1 {name=l148 lab=VDDA}
C {devices/pmos4.sym} 3800 -700 0 0 {name=MPO3B model=sg13_lv_pmos spiceprefix=X w=3.6u l=6u m=1 extra="ng=12 as=0.663p ad=0.663p ps=8.32u pd=8.32u"}
C {devices/lab_pin.sym} 3820 -730 0 0 {name=l149 lab=VDDA}
C {devices/lab_pin.sym} 3820 -670 0 0 {name=l150 lab=IB3}
C {devices/lab_pin.sym} 3780 -700 0 0 {name=l151 lab=pgate}
C {devices/lab_pin.sym} 3820 -700 0 1 {name=l152 lab=VDDA}
C {devices/pmos4.sym} 4000 -700 0 0 {name=MPO3C0 model=sg13_lv_pmos spiceprefix=X w=0.3u l=6u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 4020 -730 0 0 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 4020 -670 0 0 {name=l154 lab=IB3}
C {devices/lab_pin.sym} 3980 -700 0 0 {name=l155 lab=pg0}
C {devices/lab_pin.sym} 4020 -700 0 1 {name=l156 lab=VDDA}
C {devices/pmos4.sym} 4200 -700 0 0 {name=MPO3C1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=6u m=1 extra="ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u"}
C {devices/lab_pin.sym} 4220 -730 0 0 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 4220 -670 0 0 {name=l158 lab=IB3}
C {devices/lab_pin.sym} 4180 -700 0 0 {name=l159 lab=pg1}
C {devices/lab_pin.sym} 4220 -700 0 1 {name=l160 lab=VDDA}
C {devices/pmos4.sym} 4400 -700 0 0 {name=MPO3C2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=6u m=1 extra="ng=4 as=0.255p ad=0.255p ps=3.2u pd=3.2u"}
C {devices/lab_pin.sym} 4420 -730 0 0 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 4420 -670 0 0 {name=l162 lab=IB3}
C {devices/lab_pin.sym} 4380 -700 0 0 {name=l163 lab=pg2}
C {devices/lab_pin.sym} 4420 -700 0 1 {name=l164 lab=VDDA}
C {devices/pmos4.sym} 4600 -700 0 0 {name=MPO3C3 model=sg13_lv_pmos spiceprefix=X w=2.4u l=6u m=1 extra="ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u"}
C {devices/lab_pin.sym} 4620 -730 0 0 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 4620 -670 0 0 {name=l166 lab=IB3}
C {devices/lab_pin.sym} 4580 -700 0 0 {name=l167 lab=pg3}
C {devices/lab_pin.sym} 4620 -700 0 1 {name=l168 lab=VDDA}
C {devices/pmos4.sym} 4800 -700 0 0 {name=MPO3C4 model=sg13_lv_pmos spiceprefix=X w=4.8u l=6u m=1 extra="ng=16 as=0.867p ad=0.867p ps=10.88u pd=10.88u"}
C {devices/lab_pin.sym} 4820 -730 0 0 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 4820 -670 0 0 {name=l170 lab=IB3}
C {devices/lab_pin.sym} 4780 -700 0 0 {name=l171 lab=pg4}
C {devices/lab_pin.sym} 4820 -700 0 1 {name=l172 lab=VDDA}
T {IB1..IB3: each a base of 12 units and a binary array (1, 2, 4, 8, 16) of 0.3u/6u,\nthe units of bit k at PG(k): IB = 2 I (12 + code) / 28, 0.5 uA at code 16 (tt).\nThe code scales every current that the bias core feeds (the amplifiers' replicas and\ntails, the preamplifier), and each tail array scales its tail again: the trim then holds\nthe amplifiers, not only the tails (tail-only: tails +8 % at ss_cold, -9 % at ff_hot)} 800 -900 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 -400 0 0 {name=MPS0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l173 lab=pgate}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l174 lab=pg0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l175 lab=code0_b}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l176 lab=VDDA}
C {devices/pmos4.sym} 900 -400 0 0 {name=MPU0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l177 lab=VDDA}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l178 lab=pg0}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l179 lab=CODE0}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l180 lab=VDDA}
C {devices/pmos4.sym} 800 -250 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l181 lab=VDDA}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l182 lab=code0_b}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l183 lab=CODE0}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l184 lab=VDDA}
C {devices/nmos4.sym} 800 -150 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l185 lab=code0_b}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l187 lab=CODE0}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l188 lab=VSS}
C {devices/pmos4.sym} 1100 -400 0 0 {name=MPS1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l189 lab=pgate}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l190 lab=pg1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l191 lab=code1_b}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l192 lab=VDDA}
C {devices/pmos4.sym} 1200 -400 0 0 {name=MPU1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l193 lab=VDDA}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l194 lab=pg1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l195 lab=CODE1}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l196 lab=VDDA}
C {devices/pmos4.sym} 1100 -250 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l197 lab=VDDA}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l198 lab=code1_b}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l199 lab=CODE1}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l200 lab=VDDA}
C {devices/nmos4.sym} 1100 -150 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l201 lab=code1_b}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l203 lab=CODE1}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l204 lab=VSS}
C {devices/pmos4.sym} 1400 -400 0 0 {name=MPS2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l205 lab=pgate}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l206 lab=pg2}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l207 lab=code2_b}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l208 lab=VDDA}
C {devices/pmos4.sym} 1500 -400 0 0 {name=MPU2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l210 lab=pg2}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l211 lab=CODE2}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l212 lab=VDDA}
C {devices/pmos4.sym} 1400 -250 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l214 lab=code2_b}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l215 lab=CODE2}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l216 lab=VDDA}
C {devices/nmos4.sym} 1400 -150 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l217 lab=code2_b}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l219 lab=CODE2}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l220 lab=VSS}
C {devices/pmos4.sym} 1700 -400 0 0 {name=MPS3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l221 lab=pgate}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l222 lab=pg3}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l223 lab=code3_b}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l224 lab=VDDA}
C {devices/pmos4.sym} 1800 -400 0 0 {name=MPU3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l226 lab=pg3}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l227 lab=CODE3}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l228 lab=VDDA}
C {devices/pmos4.sym} 1700 -250 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 1720 -220 0 0 {name=l230 lab=code3_b}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l231 lab=CODE3}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l232 lab=VDDA}
C {devices/nmos4.sym} 1700 -150 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l233 lab=code3_b}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l235 lab=CODE3}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l236 lab=VSS}
C {devices/pmos4.sym} 2000 -400 0 0 {name=MPS4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l237 lab=pgate}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l238 lab=pg4}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l239 lab=code4_b}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l240 lab=VDDA}
C {devices/pmos4.sym} 2100 -400 0 0 {name=MPU4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l242 lab=pg4}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l243 lab=CODE4}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l244 lab=VDDA}
C {devices/pmos4.sym} 2000 -250 0 0 {name=MIP4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l246 lab=code4_b}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l247 lab=CODE4}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l248 lab=VDDA}
C {devices/nmos4.sym} 2000 -150 0 0 {name=MIN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l249 lab=code4_b}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l251 lab=CODE4}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l252 lab=VSS}
T {bit select: MPS passes PGATE to PG(k) when CODE(k) is high, MPU holds PG(k) at VDDA\n(units off) when it is low; static code inverters} 800 -500 0 0 0.2 0.2 {}
