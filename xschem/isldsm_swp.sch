v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_swp -- single PMOS switch, unit: W = 6u, L = 0.13u (one finger). ENB low = closed.
For VREFP (vdd/2 + 0.25 V), where the NMOS half of a transmission gate is off at every corner.
Wider switches are repeated instances, never m= on this cell.
Ron (tb_tg, schematic): at VREFP 0.69 kOhm tt, 1.11 ss_cold;
  (1 kOhm + Ron) x 0.75 pF = 1.58 ns ss_cold (the larger of the VREFP and VREFN switches)
No internal node: no wire load in this cell.} 0 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -800 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -800 -80 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} -800 -40 0 0 {name=p4 lab=VDDD}
C {devices/pmos4.sym} 200 0 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
N 220 -30 220 -80 {lab=}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l1 sig_type=std_logic lab=A}
N 220 30 220 80 {lab=}
C {devices/lab_pin.sym} 220 80 0 1 {name=l2 sig_type=std_logic lab=B}
N 140 0 180 0 {lab=}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {one 6u finger (the lv PMOS model
misbehaves on single fingers above
~12u); L min. Bulk at VDDD.} 300 -60 0 0 0.2 0.2 {}
