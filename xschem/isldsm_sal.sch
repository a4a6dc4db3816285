v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {isldsm_sal -- StrongARM latch, the comparator's decision stage.
CLK low: reset, the latch nodes rp, rn and the pair drains fn, fp precharged to VDDD; CLK high: evaluate.
OUTP, OUTN are rp, rn through two inverters each (precharged high, the falling one gives the decision).
Polarity: INP > INN discharges fn (under rn) first, so rn and OUTN fall and OUTP stays high.
Dynamic only: no static current in either phase (one side of every branch is off after the decision).
Drives the isldsm_srlatch inputs (S <- OUTN, R <- OUTP). Input CM from isldsm_preamp, 0.6-1.0 V.
Decision time and energy: benches/leaf/tb_sal.sp} -400 -1000 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 350 0 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 330 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 370 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail, minimum L:
sets the integration current} 310 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.26u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 500 -200 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.26u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l9 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input pair: L=0.26u for matching over minimum,
W=2u for gm in the integration phase; small Cgd keeps kickback low} 160 -140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 -400 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l15 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 500 -400 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l17 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l19 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, minimum L for fast regeneration} 160 -340 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 200 -600 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l21 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l22 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l23 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 500 -600 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l25 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l26 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l27 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {cross-coupled PMOS, minimum L: restores the high side to VDDD} 160 -680 0 0 0.2 0.2 {}
C {devices/pmos4.sym} -50 -600 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} -30 -630 0 0 {name=l29 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -70 -600 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -30 -570 0 0 {name=l31 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -30 -600 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 750 -600 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 770 -630 0 0 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 770 -570 0 0 {name=l35 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 770 -600 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} -50 -300 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} -30 -330 0 0 {name=l37 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -70 -300 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -30 -270 0 0 {name=l39 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -30 -300 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 750 -300 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 770 -330 0 0 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 770 -270 0 0 {name=l43 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l44 sig_type=std_logic lab=VDDD}
T {reset PMOS, small: precharge in the 240 ns low phase needs little drive;
fn, fp reset too so that no memory of the last decision is left} -100 -760 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 -600 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l45 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l46 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l47 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l48 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1000 -400 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l49 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l50 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 1250 -600 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1270 -630 0 0 {name=l53 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l54 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1270 -570 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1270 -600 0 1 {name=l56 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1250 -400 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1270 -430 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l58 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1270 -370 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 1500 -600 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l61 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l62 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l63 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l64 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1500 -400 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l65 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l66 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 1750 -600 0 0 {name=M17 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1770 -630 0 0 {name=l69 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l70 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1770 -570 0 0 {name=l71 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1770 -600 0 1 {name=l72 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1750 -400 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1770 -430 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1730 -400 0 0 {name=l74 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1770 -370 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 -400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two-inverter buffers, minimum size: the regeneration nodes rp, rn see only
identical inverter gates whose state is the same in every reset. Driven directly, the SR latch's
state-dependent gate load (Miller) upset 50 uV decisions (notes/sal-load-memory.md)} 960 -780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l77 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 0 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l79 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=Cw3 value=1f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l81 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 0 0 0 {name=Cw4 value=1f m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l83 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 0 0 0 {name=Cw5 value=1f m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l85 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 0 0 0 {name=Cw6 value=1f m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l87 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 0 0 0 {name=Cw7 value=1f m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l89 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 0 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l91 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 0 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {estimated wire load, replaced by extraction} 980 80 0 0 0.2 0.2 {}
