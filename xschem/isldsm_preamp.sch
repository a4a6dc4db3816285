v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {isldsm_preamp -- comparator preamplifier ahead of the StrongARM latch.
NMOS pair on a 0.5 uA tail mirrored 1:1 from IBIAS; load per side: PMOS diode in parallel
with a cross-coupled PMOS of 0.7x its width (negative conductance) for a gain (1+k)/(1-k) x np/nn.
Polarity: INP > INN gives OUTP > OUTN. Output CM = VDDA - Vsg(p, 0.25 uA), about 0.8 V at 1.2 V.
Isolates x2 from the latch kickback; large inputs (+-0.65 V) just steer the whole tail.
VDDA current 0.5 uA (plus IBIAS 0.5 uA from the bias core). Gain, CM: benches/leaf/tb_preamp.sp} -400 -900 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 0 0 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=2u l=4u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, same unit as MT:
1:1 mirror, L=4u: low DIBL, so the tail copies
the 0.25 V diode at 0.35 V within 4%} -60 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 0 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=2u l=4u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 0.5 uA, L=4u: high ro,
subthreshold, saturated above 100 mV} 260 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 -250 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 500 -250 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input pair, weak inversion at 0.25 uA each: gm/Id near 1/(n UT);
L=1u keeps Cgs to x2 small and ro high; common centroid} 160 -190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 -550 0 0 {name=MPD1 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/pmos4.sym} 250 -550 0 0 {name=MPC1 model=sg13_lv_pmos spiceprefix=X w=1.4u l=1u m=1 extra="ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u"}
C {devices/lab_pin.sym} 270 -580 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 230 -550 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 270 -520 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 270 -550 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/pmos4.sym} 500 -550 0 0 {name=MPC2 model=sg13_lv_pmos spiceprefix=X w=1.4u l=1u m=1 extra="ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u"}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/pmos4.sym} 750 -550 0 0 {name=MPD2 model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 770 -580 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 730 -550 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 770 -520 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 770 -550 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {loads: diode MPD and cross-coupled MPC, k = W(MPC)/W(MPD) = 0.7 (< 1: no hysteresis);
differential load conductance gm(MPD) - gm(MPC) = 0.18 of gm(MPD): gain about 5.
Same L and finger width for MPD and MPC so that k is a ratio of widths; interdigitate} 0 -700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw1 value=3f m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 0 0 0 {name=Cw2 value=3f m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 0 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {estimated wire load, replaced by extraction} 980 80 0 0 0.2 0.2 {}
