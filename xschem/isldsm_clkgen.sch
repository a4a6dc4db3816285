v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_clkgen -- two-phase non-overlapping clock generator with early (top-plate) and late
(bottom-plate) phases and the comparator clock, in static CMOS on VDDD.
PH1 (sample) follows CLK high, PH2 (integrate) CLK low. Two cross-coupled NORs, each enabled by
the other family's late output pin (PH2D, PH1D), so a phase cannot start before the other family's
last edge has fallen; a long-L inverter chain after each NOR sets the non-overlap gap, a second one
the late bottom-plate edge. Each true/complement pair is driven from two taps one fast inverter apart.
CKC = p1_en and p1_lt: rises with the late PH1 tap, falls with the NOR output, i.e. before PH1.
Performance (tb_clkgen, schematic, loads PH1/PH1B 120 fF, PH1D/PH1DB 150 fF, PH2/PH2B 120 fF,
PH2D/PH2DB 60 fF, CKC 30 fF):
  non-overlap, smallest PH1 family against PH2 family: 3.76 ns ff_hot, 4.27 ns tt, 5.72 ns ss_cold
  late edge (PH1D after PH1, PH2D after PH2 falling): 2.73 ns ff_hot, 4.01 ns ss_cold
  complement skew <= 0.19 ns (ss_cold); edges 10-90% <= 1.05 ns (ss_cold)
  PH1 and PH2 high 186-189 ns of 195.3 ns; CKC rises 2.0-2.9 ns after PH1, falls 3.9-5.6 ns before it
  VDDD power with its loads: 4.27 uW tt (3.43 uW of it is the loads' C V^2 f), 5.40 uW ff_hot
Static current: leakage only. Supply 1.08-1.32 V, 0-70 C.} -400 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -400 -20 0 0 {name=p2 lab=PH1}
C {devices/opin.sym} -400 20 0 0 {name=p3 lab=PH1B}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=PH1D}
C {devices/opin.sym} -400 100 0 0 {name=p5 lab=PH1DB}
C {devices/opin.sym} -400 140 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=PH2B}
C {devices/opin.sym} -400 220 0 0 {name=p8 lab=PH2D}
C {devices/opin.sym} -400 260 0 0 {name=p9 lab=PH2DB}
C {devices/opin.sym} -400 300 0 0 {name=p10 lab=CKC}
C {devices/iopin.sym} -400 340 0 0 {name=p11 lab=VDDD}
C {devices/iopin.sym} -400 380 0 0 {name=p12 lab=VSS}
C {devices/pmos4.sym} 0 -300 0 0 {name=MPCI1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 0 -100 0 0 {name=MNCI1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter:
small, so CLK
sees ~2 fF} -40 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 -300 0 0 {name=MPCI2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l9 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l11 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 260 -100 0 0 {name=MNCI2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l13 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {clk_i drives
the PH2 NOR} 220 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 -500 0 0 {name=MPNR1a model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 500 -500 0 0 {name=l18 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 540 -470 0 1 {name=l19 sig_type=std_logic lab=p1_nx}
C {devices/lab_pin.sym} 540 -500 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 520 -300 0 0 {name=MPNR1b model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l21 sig_type=std_logic lab=p1_nx}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l23 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 520 -100 0 0 {name=MNNR1a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l25 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l26 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 780 -100 0 0 {name=MNNR1b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l29 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l30 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {p1_en = CLK high and PH2D low:
the cross-coupled NOR; its
feedback is the other
family's late output pin} 480 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 -300 0 0 {name=MPG11 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l34 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l35 sig_type=std_logic lab=p1_g1}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1040 -100 0 0 {name=MNG11 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l37 sig_type=std_logic lab=p1_g1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l38 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {gap delay: 4 long-L
inverters, L=1.5u:
~0.8 ns each at ff_hot;
starved by L, not W
(delay ~ L^2, power ~ W L)} 1000 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 -300 0 0 {name=MPG12 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l42 sig_type=std_logic lab=p1_g1}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l43 sig_type=std_logic lab=p1_g2}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1300 -100 0 0 {name=MNG12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l45 sig_type=std_logic lab=p1_g2}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l46 sig_type=std_logic lab=p1_g1}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 1560 -300 0 0 {name=MPG13 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l50 sig_type=std_logic lab=p1_g2}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l51 sig_type=std_logic lab=p1_g3}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1560 -100 0 0 {name=MNG13 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l53 sig_type=std_logic lab=p1_g3}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l54 sig_type=std_logic lab=p1_g2}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 1820 -300 0 0 {name=MPG14 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l58 sig_type=std_logic lab=p1_g3}
C {devices/lab_pin.sym} 1840 -270 0 1 {name=l59 sig_type=std_logic lab=p1_g4}
C {devices/lab_pin.sym} 1840 -300 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1820 -100 0 0 {name=MNG14 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l61 sig_type=std_logic lab=p1_g4}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l62 sig_type=std_logic lab=p1_g3}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 2080 -300 0 0 {name=MPB1a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2100 -330 0 1 {name=l65 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l66 sig_type=std_logic lab=p1_g4}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l67 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2080 -100 0 0 {name=MNB1a model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l69 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l70 sig_type=std_logic lab=p1_g4}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {squares the slow
edge of the chain} 2040 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 -300 0 0 {name=MPB1b model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2360 -330 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l74 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2360 -270 0 1 {name=l75 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2340 -100 0 0 {name=MNB1b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2360 -130 0 1 {name=l77 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l78 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {one fast stage:
the only skew
between PH1 and PH1B} 2300 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2600 -300 0 0 {name=MPD1 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l82 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l83 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l84 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2600 -100 0 0 {name=MND1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l85 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l86 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {PH1 driver: 120 fF,
~1 ns edge at ss_cold} 2560 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2860 -300 0 0 {name=MPD1B model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2880 -330 0 1 {name=l89 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l90 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 2880 -270 0 1 {name=l91 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2860 -100 0 0 {name=MND1B model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2880 -130 0 1 {name=l93 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l94 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {PH1B driver,
same size} 2820 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3120 -300 0 0 {name=MPL11 model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 3140 -330 0 1 {name=l97 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3100 -300 0 0 {name=l98 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 3140 -270 0 1 {name=l99 sig_type=std_logic lab=p1_l1}
C {devices/lab_pin.sym} 3140 -300 0 1 {name=l100 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3120 -100 0 0 {name=MNL11 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 3140 -130 0 1 {name=l101 sig_type=std_logic lab=p1_l1}
C {devices/lab_pin.sym} 3100 -100 0 0 {name=l102 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 3140 -70 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 -100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {late delay: 2 long-L
inverters, L=2u:
PH1D falls >= 2 ns
after PH1 at ff_hot} 3080 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3380 -300 0 0 {name=MPL12 model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 3400 -330 0 1 {name=l105 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3360 -300 0 0 {name=l106 sig_type=std_logic lab=p1_l1}
C {devices/lab_pin.sym} 3400 -270 0 1 {name=l107 sig_type=std_logic lab=p1_l2}
C {devices/lab_pin.sym} 3400 -300 0 1 {name=l108 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3380 -100 0 0 {name=MNL12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 3400 -130 0 1 {name=l109 sig_type=std_logic lab=p1_l2}
C {devices/lab_pin.sym} 3360 -100 0 0 {name=l110 sig_type=std_logic lab=p1_l1}
C {devices/lab_pin.sym} 3400 -70 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 3640 -300 0 0 {name=MPB1c model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3660 -330 0 1 {name=l113 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l114 sig_type=std_logic lab=p1_l2}
C {devices/lab_pin.sym} 3660 -270 0 1 {name=l115 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 3660 -300 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3640 -100 0 0 {name=MNB1c model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 3660 -130 0 1 {name=l117 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l118 sig_type=std_logic lab=p1_l2}
C {devices/lab_pin.sym} 3660 -70 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 3900 -300 0 0 {name=MPB1d model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l121 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l122 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l123 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l124 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3900 -100 0 0 {name=MNB1d model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3920 -130 0 1 {name=l125 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 3880 -100 0 0 {name=l126 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 3920 -70 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 4160 -300 0 0 {name=MPD1D model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u m=1 extra="ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"}
C {devices/lab_pin.sym} 4180 -330 0 1 {name=l129 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4140 -300 0 0 {name=l130 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 4180 -270 0 1 {name=l131 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 4180 -300 0 1 {name=l132 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4160 -100 0 0 {name=MND1D model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 4180 -130 0 1 {name=l133 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 4140 -100 0 0 {name=l134 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 4180 -70 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 -100 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {PH1D driver: 150 fF} 4120 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4420 -300 0 0 {name=MPD1DB model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u m=1 extra="ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"}
C {devices/lab_pin.sym} 4440 -330 0 1 {name=l137 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4400 -300 0 0 {name=l138 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 4440 -270 0 1 {name=l139 sig_type=std_logic lab=PH1DB}
C {devices/lab_pin.sym} 4440 -300 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4420 -100 0 0 {name=MND1DB model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 4440 -130 0 1 {name=l141 sig_type=std_logic lab=PH1DB}
C {devices/lab_pin.sym} 4400 -100 0 0 {name=l142 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 4440 -70 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4440 -100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 4680 -500 0 0 {name=MPNR2a model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 4700 -530 0 1 {name=l145 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4660 -500 0 0 {name=l146 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 4700 -470 0 1 {name=l147 sig_type=std_logic lab=p2_nx}
C {devices/lab_pin.sym} 4700 -500 0 1 {name=l148 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 4680 -300 0 0 {name=MPNR2b model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 4700 -330 0 1 {name=l149 sig_type=std_logic lab=p2_nx}
C {devices/lab_pin.sym} 4660 -300 0 0 {name=l150 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 4700 -270 0 1 {name=l151 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 4700 -300 0 1 {name=l152 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4680 -100 0 0 {name=MNNR2a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 4700 -130 0 1 {name=l153 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 4660 -100 0 0 {name=l154 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 4700 -70 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4700 -100 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 4940 -100 0 0 {name=MNNR2b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 4960 -130 0 1 {name=l157 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 4920 -100 0 0 {name=l158 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 4960 -70 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4960 -100 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {p2_en = CLK low and PH1D low:
the cross-coupled NOR; its
feedback is the other
family's late output pin} 4640 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 5200 -300 0 0 {name=MPG21 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5220 -330 0 1 {name=l161 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l162 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 5220 -270 0 1 {name=l163 sig_type=std_logic lab=p2_g1}
C {devices/lab_pin.sym} 5220 -300 0 1 {name=l164 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 5200 -100 0 0 {name=MNG21 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5220 -130 0 1 {name=l165 sig_type=std_logic lab=p2_g1}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l166 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 5220 -70 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {gap delay: 4 long-L
inverters, L=1.5u:
~0.8 ns each at ff_hot;
starved by L, not W
(delay ~ L^2, power ~ W L)} 5160 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 5460 -300 0 0 {name=MPG22 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5480 -330 0 1 {name=l169 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 5440 -300 0 0 {name=l170 sig_type=std_logic lab=p2_g1}
C {devices/lab_pin.sym} 5480 -270 0 1 {name=l171 sig_type=std_logic lab=p2_g2}
C {devices/lab_pin.sym} 5480 -300 0 1 {name=l172 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 5460 -100 0 0 {name=MNG22 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5480 -130 0 1 {name=l173 sig_type=std_logic lab=p2_g2}
C {devices/lab_pin.sym} 5440 -100 0 0 {name=l174 sig_type=std_logic lab=p2_g1}
C {devices/lab_pin.sym} 5480 -70 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5480 -100 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 5720 -300 0 0 {name=MPG23 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5740 -330 0 1 {name=l177 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 5700 -300 0 0 {name=l178 sig_type=std_logic lab=p2_g2}
C {devices/lab_pin.sym} 5740 -270 0 1 {name=l179 sig_type=std_logic lab=p2_g3}
C {devices/lab_pin.sym} 5740 -300 0 1 {name=l180 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 5720 -100 0 0 {name=MNG23 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 5740 -130 0 1 {name=l181 sig_type=std_logic lab=p2_g3}
C {devices/lab_pin.sym} 5700 -100 0 0 {name=l182 sig_type=std_logic lab=p2_g2}
C {devices/lab_pin.sym} 5740 -70 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5740 -100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 5980 -300 0 0 {name=MPG24 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 6000 -330 0 1 {name=l185 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 5960 -300 0 0 {name=l186 sig_type=std_logic lab=p2_g3}
C {devices/lab_pin.sym} 6000 -270 0 1 {name=l187 sig_type=std_logic lab=p2_g4}
C {devices/lab_pin.sym} 6000 -300 0 1 {name=l188 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 5980 -100 0 0 {name=MNG24 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 6000 -130 0 1 {name=l189 sig_type=std_logic lab=p2_g4}
C {devices/lab_pin.sym} 5960 -100 0 0 {name=l190 sig_type=std_logic lab=p2_g3}
C {devices/lab_pin.sym} 6000 -70 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6000 -100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 6240 -300 0 0 {name=MPB2a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 6260 -330 0 1 {name=l193 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 6220 -300 0 0 {name=l194 sig_type=std_logic lab=p2_g4}
C {devices/lab_pin.sym} 6260 -270 0 1 {name=l195 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6260 -300 0 1 {name=l196 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 6240 -100 0 0 {name=MNB2a model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 6260 -130 0 1 {name=l197 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6220 -100 0 0 {name=l198 sig_type=std_logic lab=p2_g4}
C {devices/lab_pin.sym} 6260 -70 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6260 -100 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {squares the slow
edge of the chain} 6200 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 6500 -300 0 0 {name=MPB2b model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 6520 -330 0 1 {name=l201 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l202 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l203 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l204 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 6500 -100 0 0 {name=MNB2b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 6520 -130 0 1 {name=l205 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 6480 -100 0 0 {name=l206 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6520 -70 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6520 -100 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {one fast stage:
the only skew
between PH2 and PH2B} 6460 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 6760 -300 0 0 {name=MPD2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 6780 -330 0 1 {name=l209 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 6740 -300 0 0 {name=l210 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6780 -270 0 1 {name=l211 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 6780 -300 0 1 {name=l212 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 6760 -100 0 0 {name=MND2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 6780 -130 0 1 {name=l213 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 6740 -100 0 0 {name=l214 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 6780 -70 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6780 -100 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {PH2 driver: 120 fF,
~1 ns edge at ss_cold} 6720 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7020 -300 0 0 {name=MPD2B model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 7040 -330 0 1 {name=l217 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 7000 -300 0 0 {name=l218 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 7040 -270 0 1 {name=l219 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 7040 -300 0 1 {name=l220 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 7020 -100 0 0 {name=MND2B model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 7040 -130 0 1 {name=l221 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 7000 -100 0 0 {name=l222 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 7040 -70 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7040 -100 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {PH2B driver,
same size} 6980 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7280 -300 0 0 {name=MPL21 model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 7300 -330 0 1 {name=l225 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 7260 -300 0 0 {name=l226 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 7300 -270 0 1 {name=l227 sig_type=std_logic lab=p2_l1}
C {devices/lab_pin.sym} 7300 -300 0 1 {name=l228 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 7280 -100 0 0 {name=MNL21 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 7300 -130 0 1 {name=l229 sig_type=std_logic lab=p2_l1}
C {devices/lab_pin.sym} 7260 -100 0 0 {name=l230 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 7300 -70 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7300 -100 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {late delay: 2 long-L
inverters, L=2u:
PH2D falls >= 2 ns
after PH2 at ff_hot} 7240 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 7540 -300 0 0 {name=MPL22 model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 7560 -330 0 1 {name=l233 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 7520 -300 0 0 {name=l234 sig_type=std_logic lab=p2_l1}
C {devices/lab_pin.sym} 7560 -270 0 1 {name=l235 sig_type=std_logic lab=p2_l2}
C {devices/lab_pin.sym} 7560 -300 0 1 {name=l236 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 7540 -100 0 0 {name=MNL22 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 7560 -130 0 1 {name=l237 sig_type=std_logic lab=p2_l2}
C {devices/lab_pin.sym} 7520 -100 0 0 {name=l238 sig_type=std_logic lab=p2_l1}
C {devices/lab_pin.sym} 7560 -70 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7560 -100 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 7800 -300 0 0 {name=MPB2c model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 7820 -330 0 1 {name=l241 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 7780 -300 0 0 {name=l242 sig_type=std_logic lab=p2_l2}
C {devices/lab_pin.sym} 7820 -270 0 1 {name=l243 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 7820 -300 0 1 {name=l244 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 7800 -100 0 0 {name=MNB2c model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 7820 -130 0 1 {name=l245 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 7780 -100 0 0 {name=l246 sig_type=std_logic lab=p2_l2}
C {devices/lab_pin.sym} 7820 -70 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7820 -100 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 8060 -300 0 0 {name=MPB2d model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 8080 -330 0 1 {name=l249 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 8040 -300 0 0 {name=l250 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 8080 -270 0 1 {name=l251 sig_type=std_logic lab=p2_lt}
C {devices/lab_pin.sym} 8080 -300 0 1 {name=l252 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 8060 -100 0 0 {name=MNB2d model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 8080 -130 0 1 {name=l253 sig_type=std_logic lab=p2_lt}
C {devices/lab_pin.sym} 8040 -100 0 0 {name=l254 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 8080 -70 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8080 -100 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 8320 -300 0 0 {name=MPD2D model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 8340 -330 0 1 {name=l257 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 8300 -300 0 0 {name=l258 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 8340 -270 0 1 {name=l259 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 8340 -300 0 1 {name=l260 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 8320 -100 0 0 {name=MND2D model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u m=1 extra="ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u"}
C {devices/lab_pin.sym} 8340 -130 0 1 {name=l261 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 8300 -100 0 0 {name=l262 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 8340 -70 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8340 -100 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {PH2D driver: 60 fF} 8280 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 8580 -300 0 0 {name=MPD2DB model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 8600 -330 0 1 {name=l265 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 8560 -300 0 0 {name=l266 sig_type=std_logic lab=p2_lt}
C {devices/lab_pin.sym} 8600 -270 0 1 {name=l267 sig_type=std_logic lab=PH2DB}
C {devices/lab_pin.sym} 8600 -300 0 1 {name=l268 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 8580 -100 0 0 {name=MND2DB model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u m=1 extra="ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u"}
C {devices/lab_pin.sym} 8600 -130 0 1 {name=l269 sig_type=std_logic lab=PH2DB}
C {devices/lab_pin.sym} 8560 -100 0 0 {name=l270 sig_type=std_logic lab=p2_lt}
C {devices/lab_pin.sym} 8600 -70 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8600 -100 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {devices/pmos4.sym} 8840 -300 0 0 {name=MPCKa model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 8860 -330 0 1 {name=l273 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 8820 -300 0 0 {name=l274 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 8860 -270 0 1 {name=l275 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 8860 -300 0 1 {name=l276 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 9100 -300 0 0 {name=MPCKb model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 9120 -330 0 1 {name=l277 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 9080 -300 0 0 {name=l278 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 9120 -270 0 1 {name=l279 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 9120 -300 0 1 {name=l280 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 8840 -100 0 0 {name=MNCKa model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 8860 -130 0 1 {name=l281 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 8820 -100 0 0 {name=l282 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 8860 -70 0 1 {name=l283 sig_type=std_logic lab=ckc_nx}
C {devices/lab_pin.sym} 8860 -100 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 8840 100 0 0 {name=MNCKb model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 8860 70 0 1 {name=l285 sig_type=std_logic lab=ckc_nx}
C {devices/lab_pin.sym} 8820 100 0 0 {name=l286 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 8860 130 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8860 100 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {CKC = p1_en and p1_lt:
rises with the late PH1
tap (after PH1 rises),
falls with p1_en (before
PH1 falls): never in PH2} 8800 200 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 9360 -300 0 0 {name=MPCK model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 9380 -330 0 1 {name=l289 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 9340 -300 0 0 {name=l290 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 9380 -270 0 1 {name=l291 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 9380 -300 0 1 {name=l292 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 9360 -100 0 0 {name=MNCK model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 9380 -130 0 1 {name=l293 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 9340 -100 0 0 {name=l294 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 9380 -70 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9380 -100 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {CKC driver: 30 fF} 9320 0 0 0 0.2 0.2 {}
T {wire load (estimate): 1 fF on each internal node, 4 fF on each output pin} 0 440 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 560 0 0 {name=Cw1 value=1f m=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l297 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 0 590 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 560 0 0 {name=Cw2 value=1f m=1}
C {devices/lab_pin.sym} 120 530 0 0 {name=l299 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 120 590 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 560 0 0 {name=Cw3 value=1f m=1}
C {devices/lab_pin.sym} 240 530 0 0 {name=l301 sig_type=std_logic lab=p1_en}
C {devices/lab_pin.sym} 240 590 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 560 0 0 {name=Cw4 value=0.5f m=1}
C {devices/lab_pin.sym} 360 530 0 0 {name=l303 sig_type=std_logic lab=p1_nx}
C {devices/lab_pin.sym} 360 590 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 560 0 0 {name=Cw5 value=1f m=1}
C {devices/lab_pin.sym} 480 530 0 0 {name=l305 sig_type=std_logic lab=p1_g1}
C {devices/lab_pin.sym} 480 590 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 560 0 0 {name=Cw6 value=1f m=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l307 sig_type=std_logic lab=p1_g2}
C {devices/lab_pin.sym} 600 590 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 560 0 0 {name=Cw7 value=1f m=1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l309 sig_type=std_logic lab=p1_g3}
C {devices/lab_pin.sym} 720 590 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 560 0 0 {name=Cw8 value=1f m=1}
C {devices/lab_pin.sym} 840 530 0 0 {name=l311 sig_type=std_logic lab=p1_g4}
C {devices/lab_pin.sym} 840 590 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 560 0 0 {name=Cw9 value=1f m=1}
C {devices/lab_pin.sym} 960 530 0 0 {name=l313 sig_type=std_logic lab=p1_gb}
C {devices/lab_pin.sym} 960 590 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1080 560 0 0 {name=Cw10 value=1f m=1}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l315 sig_type=std_logic lab=p1_gt}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 560 0 0 {name=Cw11 value=1f m=1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l317 sig_type=std_logic lab=p1_l1}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1320 560 0 0 {name=Cw12 value=1f m=1}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l319 sig_type=std_logic lab=p1_l2}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1440 560 0 0 {name=Cw13 value=1f m=1}
C {devices/lab_pin.sym} 1440 530 0 0 {name=l321 sig_type=std_logic lab=p1_lb}
C {devices/lab_pin.sym} 1440 590 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 560 0 0 {name=Cw14 value=1f m=1}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l323 sig_type=std_logic lab=p1_lt}
C {devices/lab_pin.sym} 1560 590 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 560 0 0 {name=Cw15 value=1f m=1}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l325 sig_type=std_logic lab=p2_en}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 560 0 0 {name=Cw16 value=0.5f m=1}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l327 sig_type=std_logic lab=p2_nx}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1920 560 0 0 {name=Cw17 value=1f m=1}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l329 sig_type=std_logic lab=p2_g1}
C {devices/lab_pin.sym} 1920 590 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2040 560 0 0 {name=Cw18 value=1f m=1}
C {devices/lab_pin.sym} 2040 530 0 0 {name=l331 sig_type=std_logic lab=p2_g2}
C {devices/lab_pin.sym} 2040 590 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2160 560 0 0 {name=Cw19 value=1f m=1}
C {devices/lab_pin.sym} 2160 530 0 0 {name=l333 sig_type=std_logic lab=p2_g3}
C {devices/lab_pin.sym} 2160 590 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 560 0 0 {name=Cw20 value=1f m=1}
C {devices/lab_pin.sym} 2280 530 0 0 {name=l335 sig_type=std_logic lab=p2_g4}
C {devices/lab_pin.sym} 2280 590 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2400 560 0 0 {name=Cw21 value=1f m=1}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l337 sig_type=std_logic lab=p2_gb}
C {devices/lab_pin.sym} 2400 590 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2520 560 0 0 {name=Cw22 value=1f m=1}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l339 sig_type=std_logic lab=p2_gt}
C {devices/lab_pin.sym} 2520 590 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2640 560 0 0 {name=Cw23 value=1f m=1}
C {devices/lab_pin.sym} 2640 530 0 0 {name=l341 sig_type=std_logic lab=p2_l1}
C {devices/lab_pin.sym} 2640 590 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2760 560 0 0 {name=Cw24 value=1f m=1}
C {devices/lab_pin.sym} 2760 530 0 0 {name=l343 sig_type=std_logic lab=p2_l2}
C {devices/lab_pin.sym} 2760 590 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2880 560 0 0 {name=Cw25 value=1f m=1}
C {devices/lab_pin.sym} 2880 530 0 0 {name=l345 sig_type=std_logic lab=p2_lb}
C {devices/lab_pin.sym} 2880 590 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 560 0 0 {name=Cw26 value=1f m=1}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l347 sig_type=std_logic lab=p2_lt}
C {devices/lab_pin.sym} 3000 590 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3120 560 0 0 {name=Cw27 value=1f m=1}
C {devices/lab_pin.sym} 3120 530 0 0 {name=l349 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 3120 590 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3240 560 0 0 {name=Cw28 value=0.5f m=1}
C {devices/lab_pin.sym} 3240 530 0 0 {name=l351 sig_type=std_logic lab=ckc_nx}
C {devices/lab_pin.sym} 3240 590 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3360 560 0 0 {name=Cw29 value=4f m=1}
C {devices/lab_pin.sym} 3360 530 0 0 {name=l353 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 3360 590 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3480 560 0 0 {name=Cw30 value=4f m=1}
C {devices/lab_pin.sym} 3480 530 0 0 {name=l355 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 3480 590 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3600 560 0 0 {name=Cw31 value=4f m=1}
C {devices/lab_pin.sym} 3600 530 0 0 {name=l357 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 3600 590 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3720 560 0 0 {name=Cw32 value=4f m=1}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l359 sig_type=std_logic lab=PH1DB}
C {devices/lab_pin.sym} 3720 590 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3840 560 0 0 {name=Cw33 value=4f m=1}
C {devices/lab_pin.sym} 3840 530 0 0 {name=l361 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 3840 590 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3960 560 0 0 {name=Cw34 value=4f m=1}
C {devices/lab_pin.sym} 3960 530 0 0 {name=l363 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 3960 590 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4080 560 0 0 {name=Cw35 value=4f m=1}
C {devices/lab_pin.sym} 4080 530 0 0 {name=l365 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 4080 590 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4200 560 0 0 {name=Cw36 value=4f m=1}
C {devices/lab_pin.sym} 4200 530 0 0 {name=l367 sig_type=std_logic lab=PH2DB}
C {devices/lab_pin.sym} 4200 590 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4320 560 0 0 {name=Cw37 value=4f m=1}
C {devices/lab_pin.sym} 4320 530 0 0 {name=l369 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 4320 590 0 0 {name=l370 sig_type=std_logic lab=VSS}
