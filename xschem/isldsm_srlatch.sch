v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=R}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {isldsm_srlatch -- NAND SR latch after the StrongARM: holds BIT through the latch reset.
Active-low S and R; both high = hold. Q = NAND(S, QB), QB = NAND(R, Q).
At the top: S <- sal OUTN, R <- sal OUTP, Q = BIT, QB = BITB (INP > INN sets Q = 1).
Each output drives about 80 fF (DAC logic 60 fF + BIT pin 20 fF). Static current: leakage only.
Bench: benches/leaf/tb_comp.sp (the comparator with its preamplifier and StrongARM)} -400 -900 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -500 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 250 -500 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 270 -530 0 0 {name=l5 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 270 -470 0 0 {name=l7 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 0 -250 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l11 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 0 -50 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l13 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 550 -500 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 570 -530 0 0 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 530 -500 0 0 {name=l18 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 570 -470 0 0 {name=l19 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 570 -500 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 800 -500 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l21 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l22 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 550 -250 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 570 -280 0 0 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 530 -250 0 0 {name=l26 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 570 -220 0 0 {name=l27 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 570 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 550 -50 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 570 -80 0 0 {name=l29 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 570 -20 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {PMOS W=1u, L min: pulls 80 fF up in about 1 ns
(set/reset comes through the PMOS on S or R)} -50 -650 0 0 0.2 0.2 {}
T {series NMOS W=1u each, L min: pulls 80 fF down in about 1.5 ns;
the latch input (S, R) on the top device, next to the output} -50 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 0 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l35 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=Cw3 value=3f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 0 0 0 {name=Cw4 value=3f m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l39 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {estimated wire load, replaced by extraction} 980 80 0 0 0.2 0.2 {}
