v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_clkgen -- two-phase non-overlapping clock generator with early (top-plate) and late
(bottom-plate) phases and the comparator clock, in static CMOS on VDDD, with few gates in series
on each CLK edge (the whole-chip simulation's time points follow them; design review E4).
PH1 (sample) follows CLK high, PH2 (integrate) CLK low. Each phase k (CLKk = CLK or its complement):
  PHk = CLKk and rk      falls three (PH2) or four (PH1) gates after the CLK edge
  PHkD = rk and latek    rises with PHk; falls one late ramp after CLKk falls
  rk: the other family's PHD has been low for one gap ramp (so PHk, PHkD wait for the last edge of
      the other family: the non-overlap is closed through the pins, not timed from CLK)
  latek: CLKk with its fall delayed by one ramp
A ramp is one inverter with a weak long device for the timed edge and a strong one for the reset,
squared by an inverter whose weak device (0.15/0.5) only resets (less crowbar on the ramp).
Each true/complement pair comes from two taps one fast inverter apart.
CKC = CLK and PH1D: rises after PH1 and PH1D, falls two gates after CLK falls (PH1 four).
No latch: with CLK steady every node has one DC state.
Performance (tb_clkgen, schematic, CLK 2 ns edges through 200 Ohm, loads PH1/PH1B 120/95 fF,
PH1D/PH1DB 150 fF, PH2/PH2B 120/95 fF, PH2D/PH2DB 60 fF, CKC 30 fF):
  non-overlap, smallest PH1 family against PH2 family: 4.02 ns ff_hot, 4.72 ns tt, 6.36 ns ss_cold
  late edge (PH1D after PH1, PH2D after PH2 falling): 2.44 ns ff_hot, 3.26 ns tt, 5.04 ns ss_cold
  complement skew <= 0.22 ns (sf_hot); edges 10-90% <= 1.21 ns (ss_cold)
  PH1 and PH2 high 183.3-189.1 ns of 195.3 ns; CKC rises 0.36-0.85 ns after PH1, falls 0.31-0.71 ns before it
  VDDD power with its loads: 4.17 uW tt (3.25 uW of it is the loads' C V^2 f), 5.43 uW ff_hot
In the whole chip (cycle-cost deck at ff_hot, code 16, schematic): non-overlap 3.54 ns, late edge 2.42 ns,
CKC 0.21 ns after PH1; a cycle at tt costs 16,765 Newton iterations against 21,636 with the block before.
Static current: leakage only. Supply 1.08-1.32 V, 0-70 C.} -400 -1500 0 0 0.3 0.3 {}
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
C {devices/pmos4.sym} 0 -360 0 0 {name=MPCI1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 0 -240 0 0 {name=MNCI1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -330 20 -300 {lab=clk_b}
N 20 -300 20 -270 {lab=clk_b}
N -20 -360 -40 -360 {lab=CLK}
N -40 -360 -40 -300 {lab=CLK}
N -40 -300 -40 -240 {lab=CLK}
N -40 -240 -20 -240 {lab=CLK}
N -40 -300 -80 -300 {lab=CLK}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l5 sig_type=std_logic lab=CLK}
T {input inverter: small,
so CLK sees ~2 fF} -60 -170 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 240 -360 0 0 {name=MPCI2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l7 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 240 -240 0 0 {name=MNCI2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 260 -330 260 -300 {lab=clk_i}
N 260 -300 260 -270 {lab=clk_i}
N 220 -360 200 -360 {lab=}
N 200 -360 200 -300 {lab=}
N 200 -300 200 -240 {lab=}
N 200 -240 220 -240 {lab=}
N 260 -300 320 -300 {lab=clk_i}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l10 sig_type=std_logic lab=clk_i}
T {clk_i: CLK again, one
stage later, so that CKC
falls two stages before PH1} 180 -170 0 0 0.2 0.2 {}
N 20 -300 80 -300 {lab=clk_b}
N 80 -300 200 -300 {lab=clk_b}
N 80 -300 80 -400 {lab=clk_b}
C {devices/lab_pin.sym} 80 -400 1 0 {name=l11 sig_type=std_logic lab=clk_b}
C {devices/pmos4.sym} 600 -480 0 0 {name=MPCKb model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l13 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 600 -360 0 0 {name=MPCKa model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 600 -240 0 0 {name=MNCKa model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 800 -240 0 0 {name=MNCKb model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 620 -450 620 -390 {lab=ck_x}
C {devices/lab_wire.sym} 620 -420 1 0 {name=l19 sig_type=std_logic lab=ck_x}
N 620 -330 620 -300 {lab=CKC}
N 620 -300 620 -270 {lab=CKC}
N 620 -300 820 -300 {lab=CKC}
N 820 -300 820 -270 {lab=CKC}
N 820 -300 880 -300 {lab=CKC}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l20 sig_type=std_logic lab=CKC}
N 580 -360 560 -360 {lab=PH1DB}
N 560 -360 560 -300 {lab=PH1DB}
N 560 -300 560 -240 {lab=PH1DB}
N 560 -240 580 -240 {lab=PH1DB}
N 560 -300 520 -300 {lab=PH1DB}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l21 sig_type=std_logic lab=PH1DB}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l22 sig_type=std_logic lab=clk_b}
N 780 -240 720 -240 {lab=clk_b}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l23 sig_type=std_logic lab=clk_b}
T {CKC = not(PH1DB or clk_b):
rises after PH1D (so after PH1),
falls two stages after CLK falls,
before PH1 (four stages); never in
PH2. Series PMOS 1.2u and NMOS
0.5u drive its 30 fF} 540 -170 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 -360 0 0 {name=MPLR1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=6u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l25 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1200 -240 0 0 {name=MNLR1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1220 -330 1220 -300 {lab=a1}
N 1220 -300 1220 -270 {lab=a1}
N 1180 -360 1160 -360 {lab=clk_i}
N 1160 -360 1160 -300 {lab=clk_i}
N 1160 -300 1160 -240 {lab=clk_i}
N 1160 -240 1180 -240 {lab=clk_i}
N 1160 -300 1120 -300 {lab=clk_i}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l28 sig_type=std_logic lab=clk_i}
T {late ramp: a1 falls at once with
CLK's rise and rises through
the weak long PMOS after its fall
(0.15/6: PH1D falls >= 2 ns
after PH1, ff_hot)} 1140 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 -360 0 0 {name=MPLS1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1460 -360 0 1 {name=l29 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1460 -390 0 1 {name=l30 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1440 -240 0 0 {name=MNLS1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1460 -240 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -210 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1460 -330 1460 -300 {lab=late1}
N 1460 -300 1460 -270 {lab=late1}
N 1420 -360 1400 -360 {lab=}
N 1400 -360 1400 -300 {lab=}
N 1400 -300 1400 -240 {lab=}
N 1400 -240 1420 -240 {lab=}
T {squarer: strong NMOS
for the timed edge,
weak PMOS (0.15/0.5)
for the reset limits
the crowbar on the ramp} 1380 120 0 0 0.2 0.2 {}
N 1220 -300 1400 -300 {lab=a1}
C {devices/lab_wire.sym} 1310 -300 0 0 {name=l33 sig_type=std_logic lab=a1}
C {devices/pmos4.sym} 1760 -360 0 0 {name=MPGR1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1780 -360 0 1 {name=l34 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1780 -390 0 1 {name=l35 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1760 -240 0 0 {name=MNGR1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=15u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1780 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -210 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1780 -330 1780 -300 {lab=b1}
N 1780 -300 1780 -270 {lab=b1}
N 1740 -360 1720 -360 {lab=PH2DB}
N 1720 -360 1720 -300 {lab=PH2DB}
N 1720 -300 1720 -240 {lab=PH2DB}
N 1720 -240 1740 -240 {lab=PH2DB}
N 1720 -300 1680 -300 {lab=PH2DB}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l38 sig_type=std_logic lab=PH2DB}
T {gap ramp: b1 rises at once when
PH2D rises, falls through the weak
long NMOS once PH2D has fallen
(0.15/15: >= 3 ns non-overlap
at ff_hot)} 1700 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 -360 0 0 {name=MPGS1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2020 -360 0 1 {name=l39 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2000 -240 0 0 {name=MNGS1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2020 -330 2020 -300 {lab=r1}
N 2020 -300 2020 -270 {lab=r1}
N 1980 -360 1960 -360 {lab=}
N 1960 -360 1960 -300 {lab=}
N 1960 -300 1960 -240 {lab=}
N 1960 -240 1980 -240 {lab=}
T {squarer: strong PMOS
for the timed edge,
weak NMOS (0.15/0.5)
for the reset} 1940 120 0 0 0.2 0.2 {}
N 1780 -300 1960 -300 {lab=b1}
C {devices/lab_wire.sym} 1870 -300 0 0 {name=l43 sig_type=std_logic lab=b1}
C {devices/pmos4.sym} 2360 -360 0 0 {name=MPNT1a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 -360 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2380 -390 0 1 {name=l45 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 2480 -360 0 0 {name=MPNT1b model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2500 -360 0 1 {name=l46 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2500 -390 0 1 {name=l47 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2360 -240 0 0 {name=MNNT1a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 -240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 2360 -120 0 0 {name=MNNT1b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 -120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -90 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2380 -330 2380 -300 {lab=n1}
N 2380 -300 2380 -270 {lab=n1}
N 2380 -300 2500 -300 {lab=n1}
N 2500 -330 2500 -300 {lab=n1}
N 2380 -210 2380 -150 {lab=nt1_x}
C {devices/lab_wire.sym} 2380 -180 1 0 {name=l51 sig_type=std_logic lab=nt1_x}
N 2340 -360 2320 -360 {lab=}
N 2320 -360 2320 -300 {lab=}
N 2320 -300 2320 -240 {lab=}
N 2320 -240 2340 -240 {lab=}
N 2460 -360 2440 -360 {lab=}
N 2440 -360 2440 -430 {lab=}
N 2440 -430 2280 -430 {lab=}
N 2280 -430 2280 -120 {lab=}
N 2280 -120 2340 -120 {lab=}
N 2320 -300 2240 -300 {lab=clk_i}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l52 sig_type=std_logic lab=clk_i}
T {n1 = not(CLK and r1):
PH1 follows CLK's fall
at once, rises one gap
after PH2D has fallen} 2300 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2680 -360 0 0 {name=MPDP1 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2700 -360 0 1 {name=l53 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2700 -390 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2680 -240 0 0 {name=MNDP1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2700 -240 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -210 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2700 -330 2700 -300 {lab=PH1}
N 2700 -300 2700 -270 {lab=PH1}
N 2660 -360 2640 -360 {lab=}
N 2640 -360 2640 -300 {lab=}
N 2640 -300 2640 -240 {lab=}
N 2640 -240 2660 -240 {lab=}
N 2700 -300 2760 -300 {lab=PH1}
C {devices/lab_pin.sym} 2760 -300 0 1 {name=l57 sig_type=std_logic lab=PH1}
T {PH1 driver: 120 fF,
about 1 ns edges at ss_cold} 2620 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2920 -360 0 0 {name=MPTT1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2940 -360 0 1 {name=l58 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=l59 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2920 -240 0 0 {name=MNTT1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2940 -240 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 -210 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 2940 -330 2940 -300 {lab=t1}
N 2940 -300 2940 -270 {lab=t1}
N 2900 -360 2880 -360 {lab=}
N 2880 -360 2880 -300 {lab=}
N 2880 -300 2880 -240 {lab=}
N 2880 -240 2900 -240 {lab=}
T {one fast stage: the
only skew between
PH and PHB (0.3/0.6)} 2860 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3160 -360 0 0 {name=MPDB1 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 3180 -360 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3180 -390 0 1 {name=l63 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3160 -240 0 0 {name=MNDB1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 3180 -240 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -210 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 3180 -330 3180 -300 {lab=PH1B}
N 3180 -300 3180 -270 {lab=PH1B}
N 3140 -360 3120 -360 {lab=}
N 3120 -360 3120 -300 {lab=}
N 3120 -300 3120 -240 {lab=}
N 3120 -240 3140 -240 {lab=}
N 3180 -300 3240 -300 {lab=PH1B}
C {devices/lab_pin.sym} 3240 -300 0 1 {name=l66 sig_type=std_logic lab=PH1B}
T {PH1B driver, same size} 3100 120 0 0 0.2 0.2 {}
N 2940 -300 3120 -300 {lab=t1}
C {devices/lab_wire.sym} 3030 -300 0 0 {name=l67 sig_type=std_logic lab=t1}
C {devices/pmos4.sym} 3520 -360 0 0 {name=MPND1a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 -360 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3540 -390 0 1 {name=l69 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 3640 -360 0 0 {name=MPND1b model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3660 -360 0 1 {name=l70 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3660 -390 0 1 {name=l71 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3520 -240 0 0 {name=MNND1a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 -240 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 3520 -120 0 0 {name=MNND1b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 -120 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3540 -90 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 3540 -330 3540 -300 {lab=d1}
N 3540 -300 3540 -270 {lab=d1}
N 3540 -300 3660 -300 {lab=d1}
N 3660 -330 3660 -300 {lab=d1}
N 3540 -210 3540 -150 {lab=nd1_x}
C {devices/lab_wire.sym} 3540 -180 1 0 {name=l75 sig_type=std_logic lab=nd1_x}
N 3500 -360 3480 -360 {lab=}
N 3480 -360 3480 -300 {lab=}
N 3480 -300 3480 -240 {lab=}
N 3480 -240 3500 -240 {lab=}
N 3620 -360 3600 -360 {lab=}
N 3600 -360 3600 -430 {lab=}
N 3600 -430 3440 -430 {lab=}
N 3440 -430 3440 -120 {lab=}
N 3440 -120 3500 -120 {lab=}
T {d1 = not(r1 and late1):
PH1D rises with PH1,
falls one late ramp
after CLK falls} 3460 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3840 -360 0 0 {name=MPDD1 model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u m=1 extra="ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"}
C {devices/lab_pin.sym} 3860 -360 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3860 -390 0 1 {name=l77 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3840 -240 0 0 {name=MNDD1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 3860 -240 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 -210 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 3860 -330 3860 -300 {lab=PH1D}
N 3860 -300 3860 -270 {lab=PH1D}
N 3820 -360 3800 -360 {lab=}
N 3800 -360 3800 -300 {lab=}
N 3800 -300 3800 -240 {lab=}
N 3800 -240 3820 -240 {lab=}
N 3860 -300 3920 -300 {lab=PH1D}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l80 sig_type=std_logic lab=PH1D}
T {PH1D driver: 150 fF} 3780 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4080 -360 0 0 {name=MPTD1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 4100 -360 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4100 -390 0 1 {name=l82 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4080 -240 0 0 {name=MNTD1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 4100 -240 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 -210 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 4100 -330 4100 -300 {lab=u1}
N 4100 -300 4100 -270 {lab=u1}
N 4060 -360 4040 -360 {lab=}
N 4040 -360 4040 -300 {lab=}
N 4040 -300 4040 -240 {lab=}
N 4040 -240 4060 -240 {lab=}
T {one fast stage} 4020 120 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4320 -360 0 0 {name=MPDDB1 model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u m=1 extra="ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"}
C {devices/lab_pin.sym} 4340 -360 0 1 {name=l85 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4340 -390 0 1 {name=l86 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4320 -240 0 0 {name=MNDDB1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 4340 -240 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 -210 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 4340 -330 4340 -300 {lab=PH1DB}
N 4340 -300 4340 -270 {lab=PH1DB}
N 4300 -360 4280 -360 {lab=}
N 4280 -360 4280 -300 {lab=}
N 4280 -300 4280 -240 {lab=}
N 4280 -240 4300 -240 {lab=}
N 4340 -300 4400 -300 {lab=PH1DB}
C {devices/lab_pin.sym} 4400 -300 0 1 {name=l89 sig_type=std_logic lab=PH1DB}
T {PH1DB driver, same size} 4260 120 0 0 0.2 0.2 {}
N 4100 -300 4280 -300 {lab=u1}
C {devices/lab_wire.sym} 4190 -300 0 0 {name=l90 sig_type=std_logic lab=u1}
N 2020 -300 2060 -300 {lab=r1}
N 3480 -300 3460 -300 {lab=r1}
N 2060 -300 2060 -20 {lab=r1}
N 2280 -120 2280 -20 {lab=r1}
N 3460 -300 3460 -20 {lab=r1}
N 2060 -20 2280 -20 {lab=r1}
N 2280 -20 3460 -20 {lab=r1}
C {devices/lab_wire.sym} 2170 -20 0 0 {name=l91 sig_type=std_logic lab=r1}
N 1460 -300 1500 -300 {lab=late1}
N 1500 -300 1500 20 {lab=late1}
N 3440 -120 3440 20 {lab=late1}
N 1500 20 3440 20 {lab=late1}
C {devices/lab_wire.sym} 1700 20 0 0 {name=l92 sig_type=std_logic lab=late1}
N 2640 -300 2600 -300 {lab=n1}
N 2880 -300 2840 -300 {lab=n1}
N 2500 -300 2500 60 {lab=n1}
N 2600 -300 2600 60 {lab=n1}
N 2840 -300 2840 60 {lab=n1}
N 2500 60 2600 60 {lab=n1}
N 2600 60 2840 60 {lab=n1}
C {devices/lab_wire.sym} 2530 60 0 0 {name=l93 sig_type=std_logic lab=n1}
N 3800 -300 3760 -300 {lab=d1}
N 4040 -300 4000 -300 {lab=d1}
N 3660 -300 3660 60 {lab=d1}
N 3760 -300 3760 60 {lab=d1}
N 4000 -300 4000 60 {lab=d1}
N 3660 60 3760 60 {lab=d1}
N 3760 60 4000 60 {lab=d1}
C {devices/lab_wire.sym} 3690 60 0 0 {name=l94 sig_type=std_logic lab=d1}
C {devices/pmos4.sym} 1200 440 0 0 {name=MPLR2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=6u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l95 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l96 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1200 560 0 0 {name=MNLR2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1220 470 1220 500 {lab=a2}
N 1220 500 1220 530 {lab=a2}
N 1180 440 1160 440 {lab=clk_b}
N 1160 440 1160 500 {lab=clk_b}
N 1160 500 1160 560 {lab=clk_b}
N 1160 560 1180 560 {lab=clk_b}
N 1160 500 1120 500 {lab=clk_b}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l99 sig_type=std_logic lab=clk_b}
T {late ramp: a2 falls at once with
CLKB's rise and rises through
the weak long PMOS after its fall
(0.15/6: PH2D falls >= 2 ns
after PH2, ff_hot)} 1140 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1440 440 0 0 {name=MPLS2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l100 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l101 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1440 560 0 0 {name=MNLS2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1460 470 1460 500 {lab=late2}
N 1460 500 1460 530 {lab=late2}
N 1420 440 1400 440 {lab=}
N 1400 440 1400 500 {lab=}
N 1400 500 1400 560 {lab=}
N 1400 560 1420 560 {lab=}
T {squarer: strong NMOS
for the timed edge,
weak PMOS (0.15/0.5)
for the reset limits
the crowbar on the ramp} 1380 920 0 0 0.2 0.2 {}
N 1220 500 1400 500 {lab=a2}
C {devices/lab_wire.sym} 1310 500 0 0 {name=l104 sig_type=std_logic lab=a2}
C {devices/pmos4.sym} 1760 440 0 0 {name=MPGR2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1780 440 0 1 {name=l105 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1780 410 0 1 {name=l106 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 1760 560 0 0 {name=MNGR2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=15u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1780 560 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 590 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 1780 470 1780 500 {lab=b2}
N 1780 500 1780 530 {lab=b2}
N 1740 440 1720 440 {lab=PH1DB}
N 1720 440 1720 500 {lab=PH1DB}
N 1720 500 1720 560 {lab=PH1DB}
N 1720 560 1740 560 {lab=PH1DB}
N 1720 500 1680 500 {lab=PH1DB}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l109 sig_type=std_logic lab=PH1DB}
T {gap ramp: b2 rises at once when
PH1D rises, falls through the weak
long NMOS once PH1D has fallen
(0.15/15: >= 3 ns non-overlap
at ff_hot)} 1700 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 440 0 0 {name=MPGS2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l110 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l111 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2000 560 0 0 {name=MNGS2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.5u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 2020 560 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 590 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 2020 470 2020 500 {lab=r2}
N 2020 500 2020 530 {lab=r2}
N 1980 440 1960 440 {lab=}
N 1960 440 1960 500 {lab=}
N 1960 500 1960 560 {lab=}
N 1960 560 1980 560 {lab=}
T {squarer: strong PMOS
for the timed edge,
weak NMOS (0.15/0.5)
for the reset} 1940 920 0 0 0.2 0.2 {}
N 1780 500 1960 500 {lab=b2}
C {devices/lab_wire.sym} 1870 500 0 0 {name=l114 sig_type=std_logic lab=b2}
C {devices/pmos4.sym} 2360 440 0 0 {name=MPNT2a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 440 0 1 {name=l115 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2380 410 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 2480 440 0 0 {name=MPNT2b model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2500 440 0 1 {name=l117 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2500 410 0 1 {name=l118 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2360 560 0 0 {name=MNNT2a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 560 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 2360 680 0 0 {name=MNNT2b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2380 680 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 710 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 2380 470 2380 500 {lab=n2}
N 2380 500 2380 530 {lab=n2}
N 2380 500 2500 500 {lab=n2}
N 2500 470 2500 500 {lab=n2}
N 2380 590 2380 650 {lab=nt2_x}
C {devices/lab_wire.sym} 2380 620 1 0 {name=l122 sig_type=std_logic lab=nt2_x}
N 2340 440 2320 440 {lab=}
N 2320 440 2320 500 {lab=}
N 2320 500 2320 560 {lab=}
N 2320 560 2340 560 {lab=}
N 2460 440 2440 440 {lab=}
N 2440 440 2440 370 {lab=}
N 2440 370 2280 370 {lab=}
N 2280 370 2280 680 {lab=}
N 2280 680 2340 680 {lab=}
N 2320 500 2240 500 {lab=clk_b}
C {devices/lab_pin.sym} 2240 500 0 0 {name=l123 sig_type=std_logic lab=clk_b}
T {n2 = not(CLKB and r2):
PH2 follows CLKB's fall
at once, rises one gap
after PH1D has fallen} 2300 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2680 440 0 0 {name=MPDP2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 2700 440 0 1 {name=l124 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2700 410 0 1 {name=l125 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2680 560 0 0 {name=MNDP2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2700 560 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 590 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 2700 470 2700 500 {lab=PH2}
N 2700 500 2700 530 {lab=PH2}
N 2660 440 2640 440 {lab=}
N 2640 440 2640 500 {lab=}
N 2640 500 2640 560 {lab=}
N 2640 560 2660 560 {lab=}
N 2700 500 2760 500 {lab=PH2}
C {devices/lab_pin.sym} 2760 500 0 1 {name=l128 sig_type=std_logic lab=PH2}
T {PH2 driver: 120 fF,
about 1 ns edges at ss_cold} 2620 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2920 440 0 0 {name=MPTT2 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 2940 440 0 1 {name=l129 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2940 410 0 1 {name=l130 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 2920 560 0 0 {name=MNTT2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2940 560 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 590 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 2940 470 2940 500 {lab=t2}
N 2940 500 2940 530 {lab=t2}
N 2900 440 2880 440 {lab=}
N 2880 440 2880 500 {lab=}
N 2880 500 2880 560 {lab=}
N 2880 560 2900 560 {lab=}
T {one fast stage: the
only skew between
PH and PHB (0.3/0.6)} 2860 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3160 440 0 0 {name=MPDB2 model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 3180 440 0 1 {name=l133 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3180 410 0 1 {name=l134 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3160 560 0 0 {name=MNDB2 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 3180 560 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 590 0 1 {name=l136 sig_type=std_logic lab=VSS}
N 3180 470 3180 500 {lab=PH2B}
N 3180 500 3180 530 {lab=PH2B}
N 3140 440 3120 440 {lab=}
N 3120 440 3120 500 {lab=}
N 3120 500 3120 560 {lab=}
N 3120 560 3140 560 {lab=}
N 3180 500 3240 500 {lab=PH2B}
C {devices/lab_pin.sym} 3240 500 0 1 {name=l137 sig_type=std_logic lab=PH2B}
T {PH2B driver, same size} 3100 920 0 0 0.2 0.2 {}
N 2940 500 3120 500 {lab=t2}
C {devices/lab_wire.sym} 3030 500 0 0 {name=l138 sig_type=std_logic lab=t2}
C {devices/pmos4.sym} 3520 440 0 0 {name=MPND2a model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 440 0 1 {name=l139 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3540 410 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {devices/pmos4.sym} 3640 440 0 0 {name=MPND2b model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3660 440 0 1 {name=l141 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3660 410 0 1 {name=l142 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3520 560 0 0 {name=MNND2a model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 560 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/nmos4.sym} 3520 680 0 0 {name=MNND2b model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 3540 680 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3540 710 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 3540 470 3540 500 {lab=d2}
N 3540 500 3540 530 {lab=d2}
N 3540 500 3660 500 {lab=d2}
N 3660 470 3660 500 {lab=d2}
N 3540 590 3540 650 {lab=nd2_x}
C {devices/lab_wire.sym} 3540 620 1 0 {name=l146 sig_type=std_logic lab=nd2_x}
N 3500 440 3480 440 {lab=}
N 3480 440 3480 500 {lab=}
N 3480 500 3480 560 {lab=}
N 3480 560 3500 560 {lab=}
N 3620 440 3600 440 {lab=}
N 3600 440 3600 370 {lab=}
N 3600 370 3440 370 {lab=}
N 3440 370 3440 680 {lab=}
N 3440 680 3500 680 {lab=}
T {d2 = not(r2 and late2):
PH2D rises with PH2,
falls one late ramp
after CLKB falls} 3460 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3840 440 0 0 {name=MPDD2 model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 3860 440 0 1 {name=l147 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3860 410 0 1 {name=l148 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 3840 560 0 0 {name=MNDD2 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u m=1 extra="ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u"}
C {devices/lab_pin.sym} 3860 560 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 590 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 3860 470 3860 500 {lab=PH2D}
N 3860 500 3860 530 {lab=PH2D}
N 3820 440 3800 440 {lab=}
N 3800 440 3800 500 {lab=}
N 3800 500 3800 560 {lab=}
N 3800 560 3820 560 {lab=}
N 3860 500 3920 500 {lab=PH2D}
C {devices/lab_pin.sym} 3920 500 0 1 {name=l151 sig_type=std_logic lab=PH2D}
T {PH2D driver: 60 fF} 3780 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4080 440 0 0 {name=MPTD2 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 4100 440 0 1 {name=l152 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4100 410 0 1 {name=l153 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4080 560 0 0 {name=MNTD2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 4100 560 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 590 0 1 {name=l155 sig_type=std_logic lab=VSS}
N 4100 470 4100 500 {lab=u2}
N 4100 500 4100 530 {lab=u2}
N 4060 440 4040 440 {lab=}
N 4040 440 4040 500 {lab=}
N 4040 500 4040 560 {lab=}
N 4040 560 4060 560 {lab=}
T {one fast stage} 4020 920 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4320 440 0 0 {name=MPDDB2 model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u m=1 extra="ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {devices/lab_pin.sym} 4340 440 0 1 {name=l156 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 4340 410 0 1 {name=l157 sig_type=std_logic lab=VDDD}
C {devices/nmos4.sym} 4320 560 0 0 {name=MNDDB2 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u m=1 extra="ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u"}
C {devices/lab_pin.sym} 4340 560 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 590 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 4340 470 4340 500 {lab=PH2DB}
N 4340 500 4340 530 {lab=PH2DB}
N 4300 440 4280 440 {lab=}
N 4280 440 4280 500 {lab=}
N 4280 500 4280 560 {lab=}
N 4280 560 4300 560 {lab=}
N 4340 500 4400 500 {lab=PH2DB}
C {devices/lab_pin.sym} 4400 500 0 1 {name=l160 sig_type=std_logic lab=PH2DB}
T {PH2DB driver, same size} 4260 920 0 0 0.2 0.2 {}
N 4100 500 4280 500 {lab=u2}
C {devices/lab_wire.sym} 4190 500 0 0 {name=l161 sig_type=std_logic lab=u2}
N 2020 500 2060 500 {lab=r2}
N 3480 500 3460 500 {lab=r2}
N 2060 500 2060 780 {lab=r2}
N 2280 680 2280 780 {lab=r2}
N 3460 500 3460 780 {lab=r2}
N 2060 780 2280 780 {lab=r2}
N 2280 780 3460 780 {lab=r2}
C {devices/lab_wire.sym} 2170 780 0 0 {name=l162 sig_type=std_logic lab=r2}
N 1460 500 1500 500 {lab=late2}
N 1500 500 1500 820 {lab=late2}
N 3440 680 3440 820 {lab=late2}
N 1500 820 3440 820 {lab=late2}
C {devices/lab_wire.sym} 1700 820 0 0 {name=l163 sig_type=std_logic lab=late2}
N 2640 500 2600 500 {lab=n2}
N 2880 500 2840 500 {lab=n2}
N 2500 500 2500 860 {lab=n2}
N 2600 500 2600 860 {lab=n2}
N 2840 500 2840 860 {lab=n2}
N 2500 860 2600 860 {lab=n2}
N 2600 860 2840 860 {lab=n2}
C {devices/lab_wire.sym} 2530 860 0 0 {name=l164 sig_type=std_logic lab=n2}
N 3800 500 3760 500 {lab=d2}
N 4040 500 4000 500 {lab=d2}
N 3660 500 3660 860 {lab=d2}
N 3760 500 3760 860 {lab=d2}
N 4000 500 4000 860 {lab=d2}
N 3660 860 3760 860 {lab=d2}
N 3760 860 4000 860 {lab=d2}
C {devices/lab_wire.sym} 3690 860 0 0 {name=l165 sig_type=std_logic lab=d2}
T {wire load (estimate): 1 fF on each internal node, 0.5 fF inside a stack, 4 fF on each output pin} 0 1340 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1460 0 0 {name=Cw1 value=1f m=1}
C {devices/lab_pin.sym} 0 1430 1 0 {name=l166 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 0 1490 3 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 1460 0 0 {name=Cw2 value=1f m=1}
C {devices/lab_pin.sym} 120 1430 1 0 {name=l168 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 120 1490 3 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 1460 0 0 {name=Cw3 value=1f m=1}
C {devices/lab_pin.sym} 240 1430 1 0 {name=l170 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 1490 3 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 1460 0 0 {name=Cw4 value=1f m=1}
C {devices/lab_pin.sym} 360 1430 1 0 {name=l172 sig_type=std_logic lab=late1}
C {devices/lab_pin.sym} 360 1490 3 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 1460 0 0 {name=Cw5 value=1f m=1}
C {devices/lab_pin.sym} 480 1430 1 0 {name=l174 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 480 1490 3 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 1460 0 0 {name=Cw6 value=1f m=1}
C {devices/lab_pin.sym} 600 1430 1 0 {name=l176 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 600 1490 3 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1460 0 0 {name=Cw7 value=1f m=1}
C {devices/lab_pin.sym} 720 1430 1 0 {name=l178 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 1490 3 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 1460 0 0 {name=Cw8 value=0.5f m=1}
C {devices/lab_pin.sym} 840 1430 1 0 {name=l180 sig_type=std_logic lab=nt1_x}
C {devices/lab_pin.sym} 840 1490 3 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 1460 0 0 {name=Cw9 value=1f m=1}
C {devices/lab_pin.sym} 960 1430 1 0 {name=l182 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 960 1490 3 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1080 1460 0 0 {name=Cw10 value=1f m=1}
C {devices/lab_pin.sym} 1080 1430 1 0 {name=l184 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 1490 3 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1460 0 0 {name=Cw11 value=0.5f m=1}
C {devices/lab_pin.sym} 1200 1430 1 0 {name=l186 sig_type=std_logic lab=nd1_x}
C {devices/lab_pin.sym} 1200 1490 3 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1320 1460 0 0 {name=Cw12 value=1f m=1}
C {devices/lab_pin.sym} 1320 1430 1 0 {name=l188 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1320 1490 3 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1440 1460 0 0 {name=Cw13 value=1f m=1}
C {devices/lab_pin.sym} 1440 1430 1 0 {name=l190 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1440 1490 3 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 1460 0 0 {name=Cw14 value=1f m=1}
C {devices/lab_pin.sym} 1560 1430 1 0 {name=l192 sig_type=std_logic lab=late2}
C {devices/lab_pin.sym} 1560 1490 3 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 1460 0 0 {name=Cw15 value=1f m=1}
C {devices/lab_pin.sym} 1680 1430 1 0 {name=l194 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1680 1490 3 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 1460 0 0 {name=Cw16 value=1f m=1}
C {devices/lab_pin.sym} 1800 1430 1 0 {name=l196 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1800 1490 3 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1660 0 0 {name=Cw17 value=1f m=1}
C {devices/lab_pin.sym} 0 1630 1 0 {name=l198 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 1690 3 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 1660 0 0 {name=Cw18 value=0.5f m=1}
C {devices/lab_pin.sym} 120 1630 1 0 {name=l200 sig_type=std_logic lab=nt2_x}
C {devices/lab_pin.sym} 120 1690 3 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 1660 0 0 {name=Cw19 value=1f m=1}
C {devices/lab_pin.sym} 240 1630 1 0 {name=l202 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 240 1690 3 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 1660 0 0 {name=Cw20 value=1f m=1}
C {devices/lab_pin.sym} 360 1630 1 0 {name=l204 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 360 1690 3 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 1660 0 0 {name=Cw21 value=0.5f m=1}
C {devices/lab_pin.sym} 480 1630 1 0 {name=l206 sig_type=std_logic lab=nd2_x}
C {devices/lab_pin.sym} 480 1690 3 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 1660 0 0 {name=Cw22 value=1f m=1}
C {devices/lab_pin.sym} 600 1630 1 0 {name=l208 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 600 1690 3 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1660 0 0 {name=Cw23 value=0.5f m=1}
C {devices/lab_pin.sym} 720 1630 1 0 {name=l210 sig_type=std_logic lab=ck_x}
C {devices/lab_pin.sym} 720 1690 3 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 1660 0 0 {name=Cw24 value=4f m=1}
C {devices/lab_pin.sym} 840 1630 1 0 {name=l212 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 840 1690 3 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 1660 0 0 {name=Cw25 value=4f m=1}
C {devices/lab_pin.sym} 960 1630 1 0 {name=l214 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 960 1690 3 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1080 1660 0 0 {name=Cw26 value=4f m=1}
C {devices/lab_pin.sym} 1080 1630 1 0 {name=l216 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 1080 1690 3 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1660 0 0 {name=Cw27 value=4f m=1}
C {devices/lab_pin.sym} 1200 1630 1 0 {name=l218 sig_type=std_logic lab=PH1DB}
C {devices/lab_pin.sym} 1200 1690 3 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1320 1660 0 0 {name=Cw28 value=4f m=1}
C {devices/lab_pin.sym} 1320 1630 1 0 {name=l220 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1320 1690 3 0 {name=l221 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1440 1660 0 0 {name=Cw29 value=4f m=1}
C {devices/lab_pin.sym} 1440 1630 1 0 {name=l222 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1440 1690 3 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1560 1660 0 0 {name=Cw30 value=4f m=1}
C {devices/lab_pin.sym} 1560 1630 1 0 {name=l224 sig_type=std_logic lab=PH2D}
C {devices/lab_pin.sym} 1560 1690 3 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 1660 0 0 {name=Cw31 value=4f m=1}
C {devices/lab_pin.sym} 1680 1630 1 0 {name=l226 sig_type=std_logic lab=PH2DB}
C {devices/lab_pin.sym} 1680 1690 3 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 1660 0 0 {name=Cw32 value=4f m=1}
C {devices/lab_pin.sym} 1800 1630 1 0 {name=l228 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1800 1690 3 0 {name=l229 sig_type=std_logic lab=VSS}
