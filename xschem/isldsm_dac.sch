v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_dac -- single-bit DAC switch enables: EA = BIT and PH2D, EB = BITB and PH2D, with their
complements for transmission gates. EA closes the switches that take the P-side bottom plates of the
DAC capacitors to VREFP and the N side to VREFN, EB the opposite pairing, in both integrators.
BIT and BITB are held by the comparator's SR latch and move only in PH1, so a NAND with PH2D is
enough: the enables open and close with PH2D (one NAND and one driver later), never both sides at once.
Each enable and its complement come from two taps one fast inverter apart.
PH2DB is not used inside: the port list carries it for the pair.
Performance (tb_dac, schematic, PH2D from isldsm_clkgen, 100 fF on each output):
  EA and EB never both on; no enable while PH1 or PH1D is on
  PH2D to enable delay 0.42 ns ff_hot, 0.62 ns tt, 1.05 ns ss_cold; enables off 3.3 ns (ff_hot)
  or more before the PH1 family rises, and 3.2 ns or more after PH2 falls (bottom-plate order)
  edges 10-90% <= 0.89 ns, complement skew <= 0.10 ns (ss_cold)
  VDDD power with its loads: 0.84 uW tt (one side switches each cycle: 2 x 100 fF)
Input load: about 1 fF on each of BIT, BITB and 2 fF on PH2D. Static current: leakage only.} -400 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=BIT}
C {devices/ipin.sym} -400 -20 0 0 {name=p2 lab=BITB}
C {devices/ipin.sym} -400 20 0 0 {name=p3 lab=PH2D}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=PH2DB}
C {devices/opin.sym} -400 100 0 0 {name=p5 lab=EA}
C {devices/opin.sym} -400 140 0 0 {name=p6 lab=EAB}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=EB}
C {devices/opin.sym} -400 220 0 0 {name=p8 lab=EBB}
C {devices/iopin.sym} -400 260 0 0 {name=p9 lab=VDDD}
C {devices/iopin.sym} -400 300 0 0 {name=p10 lab=VSS}
C {devices/pmos4.sym} 0 -300 0 0 {name=MPNDAa model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 260 -300 0 0 {name=MPNDAb model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l5 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l6 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l7 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 0 -100 0 0 {name=MNNDAa model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=na_x}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 0 100 0 0 {name=MNNDAb model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=na_x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {na_b = not(BIT and PH2D);
PH2D on the top NMOS
(next to the output): the
enable follows PH2D, BIT
is settled before} -40 200 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 -300 0 0 {name=MPIA model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l18 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l19 sig_type=std_logic lab=na_t}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 520 -100 0 0 {name=MNIA model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l21 sig_type=std_logic lab=na_t}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l22 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one fast stage: the
only skew between
EA and EAB} 480 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 780 -300 0 0 {name=MPDA model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l25 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l26 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l27 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l28 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 780 -100 0 0 {name=MNDA model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l29 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l30 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {EA driver: 100 fF
(TGs of both integrators),
~1 ns edge at ss_cold} 740 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1040 -300 0 0 {name=MPDAB model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l34 sig_type=std_logic lab=na_t}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l35 sig_type=std_logic lab=EAB}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1040 -100 0 0 {name=MNDAB model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l37 sig_type=std_logic lab=EAB}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l38 sig_type=std_logic lab=na_t}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {EAB driver,
same size} 1000 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 -300 0 0 {name=MPNDBa model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l42 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l43 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 1560 -300 0 0 {name=MPNDBb model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l45 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l46 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l47 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l48 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1300 -100 0 0 {name=MNNDBa model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l49 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l50 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l51 sig_type=std_logic lab=nb_x}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 1300 100 0 0 {name=MNNDBb model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l53 sig_type=std_logic lab=nb_x}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l54 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {nb_b = not(BITB and PH2D);
PH2D on the top NMOS
(next to the output): the
enable follows PH2D, BITB
is settled before} 1260 200 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1820 -300 0 0 {name=MPIB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l58 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 1840 -270 0 1 {name=l59 sig_type=std_logic lab=nb_t}
C {devices/lab_pin.sym} 1840 -300 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1820 -100 0 0 {name=MNIB model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l61 sig_type=std_logic lab=nb_t}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l62 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one fast stage: the
only skew between
EB and EBB} 1780 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2080 -300 0 0 {name=MPDB model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2100 -330 0 1 {name=l65 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l66 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l67 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2080 -100 0 0 {name=MNDB model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l69 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l70 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {EB driver: 100 fF
(TGs of both integrators),
~1 ns edge at ss_cold} 2040 0 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2340 -300 0 0 {name=MPDBB model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2360 -330 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l74 sig_type=std_logic lab=nb_t}
C {devices/lab_pin.sym} 2360 -270 0 1 {name=l75 sig_type=std_logic lab=EBB}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2340 -100 0 0 {name=MNDBB model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2360 -130 0 1 {name=l77 sig_type=std_logic lab=EBB}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l78 sig_type=std_logic lab=nb_t}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {EBB driver,
same size} 2300 0 0 0 0.2 0.2 {}
T {wire load (estimate): 1 fF on each internal node, 4 fF on each output pin} 0 440 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 560 0 0 {name=Cw1 value=1f m=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l81 sig_type=std_logic lab=na_b}
C {devices/lab_pin.sym} 0 590 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 560 0 0 {name=Cw2 value=1f m=1}
C {devices/lab_pin.sym} 120 530 0 0 {name=l83 sig_type=std_logic lab=na_t}
C {devices/lab_pin.sym} 120 590 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 560 0 0 {name=Cw3 value=0.5f m=1}
C {devices/lab_pin.sym} 240 530 0 0 {name=l85 sig_type=std_logic lab=na_x}
C {devices/lab_pin.sym} 240 590 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 560 0 0 {name=Cw4 value=1f m=1}
C {devices/lab_pin.sym} 360 530 0 0 {name=l87 sig_type=std_logic lab=nb_b}
C {devices/lab_pin.sym} 360 590 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 560 0 0 {name=Cw5 value=1f m=1}
C {devices/lab_pin.sym} 480 530 0 0 {name=l89 sig_type=std_logic lab=nb_t}
C {devices/lab_pin.sym} 480 590 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 560 0 0 {name=Cw6 value=0.5f m=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l91 sig_type=std_logic lab=nb_x}
C {devices/lab_pin.sym} 600 590 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 560 0 0 {name=Cw7 value=4f m=1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l93 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 720 590 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 560 0 0 {name=Cw8 value=4f m=1}
C {devices/lab_pin.sym} 840 530 0 0 {name=l95 sig_type=std_logic lab=EAB}
C {devices/lab_pin.sym} 840 590 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 560 0 0 {name=Cw9 value=4f m=1}
C {devices/lab_pin.sym} 960 530 0 0 {name=l97 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 960 590 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1080 560 0 0 {name=Cw10 value=4f m=1}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l99 sig_type=std_logic lab=EBB}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l100 sig_type=std_logic lab=VSS}
