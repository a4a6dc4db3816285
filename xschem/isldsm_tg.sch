v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_tg -- CMOS transmission gate, unit switch.
EN high (ENB low) = closed. NMOS bulk at VSS, PMOS bulk at VDDD.
Unit: Wn = Wp = 6u, L = 0.13u (one finger each).
Sized by instance multiplier: xschem 3.4.7 writes no parameters on a top-level
.subckt line, so the width is set with m= on the instance (ngspice multiplies
every device of a subcircuit instance): m=2 on Cs1 (0.75 pF), m=1 on Cs2x, Cs2d.
Ron (schematic, tb_tg, worst over 0..vddd, near mid-rail):
  unit  tt 1.1 kOhm, ss_cold 7.8 kOhm;  m=2  ss_cold 3.9 kOhm
  -> (1 kOhm + Ron) x 0.75 pF = 3.7 ns at ss_cold (budget 4 ns).
No internal node: no wire load in this cell.} 0 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -200 140 0 0 {name=p6 lab=VSS}
C {devices/nmos4.sym} 200 0 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {NMOS: carries the lower half of the range;
one 6u finger: the lv NMOS loses Vth with width
(narrow-width effect), so wide fingers beat many
narrow ones at ss_cold mid-rail. L min for Ron/C.} 120 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 500 0 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDD}
T {PMOS: carries the upper half; Wp = Wn so its
channel charge partly cancels the NMOS one at
mid-rail; fingers kept <= 10u (the lv PMOS
model misbehaves on single fingers above ~12u).} 420 60 0 0 0.2 0.2 {}
