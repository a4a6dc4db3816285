v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isldsm_swn -- single NMOS switch, unit: W = 6u, L = 0.13u (one finger). EN high = closed.
For switched voltages low enough that the NMOS alone conducts at every corner: top plates and
summing nodes at VICM (0.31-0.40 V over the corners), VREFN, and the resets (whose
PMOS half was held off). Wider switches are repeated instances, never m= on this cell.
Ron (tb_tg, schematic): at 0.45 V 0.35 kOhm tt, 1.33 ss_cold;
  at VREFN 0.34 kOhm ss_cold; (1 kOhm + Ron at 0.45 V) x 0.75 pF = 1.75 ns ss_cold (budget 4 ns);
  pedestal on 0.75 pF at 0.4 V -5.8 mV ss_cold, -9.4 mV ff_hot (common mode)
No internal node: no wire load in this cell.} 0 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -160 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -800 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -800 -80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -800 -40 0 0 {name=p4 lab=VSS}
C {devices/nmos4.sym} 200 0 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
N 220 -30 220 -80 {lab=}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l1 sig_type=std_logic lab=A}
N 220 30 220 80 {lab=}
C {devices/lab_pin.sym} 220 80 0 1 {name=l2 sig_type=std_logic lab=B}
N 140 0 180 0 {lab=}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one 6u finger: the lv NMOS loses Vth
with width (narrow-width effect); L min
for Ron x C. Bulk at VSS.} 300 -60 0 0 0.2 0.2 {}
