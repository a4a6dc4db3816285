v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_tg -- CMOS transmission gate, unit switch: Wn = Wp = 6u, L = 0.13u (one finger each).
EN high (ENB low) = closed. NMOS bulk at VSS, PMOS bulk at VDDD.
For switched voltages anywhere in the range: the inputs (Cs1, two instances in parallel; never
m= on this cell, which ngspice can drop), Cs2x's sampling and shorting switches.
Ron (schematic, tb_tg, worst over 0..vddd, near mid-rail): 
  unit tt 1.1 kOhm, ss_cold 8.0 kOhm; two in parallel ss_cold 4.0 kOhm
  -> (1 kOhm + Ron) x 0.75 pF = 3.73 ns at ss_cold (budget 4 ns).
No internal node: no wire load in this cell.} 0 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -800 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -800 -80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -800 -40 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -800 0 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -800 40 0 0 {name=p6 lab=VSS}
C {devices/nmos4.sym} 200 0 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/pmos4.sym} 500 0 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
N 220 -30 220 -80 {lab=}
N 220 -80 520 -80 {lab=}
N 520 -80 520 -30 {lab=}
N 520 -80 620 -80 {lab=}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l1 sig_type=std_logic lab=A}
N 220 30 220 80 {lab=}
N 220 80 520 80 {lab=}
N 520 80 520 30 {lab=}
N 520 80 620 80 {lab=}
C {devices/lab_pin.sym} 620 80 0 1 {name=l2 sig_type=std_logic lab=B}
N 140 0 180 0 {lab=}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=EN}
N 440 0 480 0 {lab=}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l6 sig_type=std_logic lab=VDDD}
T {NMOS: the lower half of the range;
one 6u finger (narrow-width effect:
wide fingers beat many narrow ones
at ss_cold mid-rail). L min.} 120 140 0 0 0.2 0.2 {}
T {PMOS: the upper half; Wp = Wn so its
channel charge partly cancels the
NMOS one at mid-rail; fingers <= 10u.} 440 140 0 0 0.2 0.2 {}
