* tb_dac -- isldsm_dac: DAC switch enables only in PH2D, never both sides at once; delay, edges, skew.
* Conditions: the corner's vddd and temperature. PH2D and PH2DB come from a real isldsm_clkgen (CLK
* 2.56 MHz through 200 Ohm, 1 ns edges) with its estimated loads, so the enables meet real clock edges
* and the PH1 family they must not overlap. BIT and BITB: 0 to vddd with 1 ns edges through 2 kOhm
* (an estimate of the comparator's latch output), moving 40 ns after CLK rises (in PH1, after the
* decision), never in PH2; pattern 1 1 0 1 0 0 over six cycles. Loads: 70 fF on EA and EB (the VREFN
* NMOS switches of both integrators), 75 fF on EAB and EBB (the VREFP PMOS switches), lines included. The DAC has a supply source of its own for its power.
* Answers the architecture, blocks (isldsm_dac: enables only in PH2D) and Timing (DAC switches are
* bottom-plate switches: they open after PH2 and are off before the PH1 family closes).
* Figures: overlap_ns (time the EA pair and the EB pair are both on, over the run; must be 0),
* in_ph1_ns (time any enable is on while PH1 or PH1D is above vddd/2; must be 0), outside_ns (time
* any enable is on while PH2D is below vddd/2, summed over the six PH2D falling edges of the run: the
* enables follow PH2D through two gates, so this is six times the turn-off delay), off_margin_ns (PH1
* or PH1D rise after the last enable edge that turns a side off, smallest), after_ph2_ns (that edge
* after PH2 falls, smallest: the bottom-plate order), delay_ns (PH2D edge to enable edge, worst of
* rise and fall), edge_max_ns (10-90%), skew_b_max_ns (enable against its complement at 50%),
* p_dac_uw (the DAC's own VDDD power with its loads, over four whole periods).
* An enable is on when EX is above vddd/2 or EXB below vddd/2.

.param tclk=390.625n
vvddd vddd 0 {vddd}
vvdac vddac 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 200
xck clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc vddd 0 isldsm_clkgen
c1 ph1 0 120f
c2 ph1b 0 95f
c3 ph1d 0 150f
c4 ph1db 0 150f
c5 ph2 0 120f
c6 ph2b 0 95f
c7 ph2d 0 60f
c8 ph2db 0 60f
c9 ckc 0 30f
.nodeset v(ph1)=0 v(ph1d)=0 v(ph2)={vddd} v(ph2d)={vddd}
vbit bit_src 0 pwl(0 {vddd} 841.250n {vddd} 842.250n 0 1231.875n 0 1232.875n {vddd} 1622.500n {vddd} 1623.500n 0)
vbitb bitb_src 0 pwl(0 0 841.250n 0 842.250n {vddd} 1231.875n {vddd} 1232.875n 0 1622.500n 0 1623.500n {vddd})
rbit bit_src bit 2k
rbitb bitb_src bitb 2k
xdut bit bitb ph2d ph2db ea eab eb ebb vddac 0 isldsm_dac
c10 ea 0 70f
c11 eab 0 75f
c12 eb 0 70f
c13 ebb 0 75f

.control
set noaskquit
save v(vddd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(ph2db) v(bit) v(ea) v(eab) v(eb) v(ebb) i(vvdac)
tran 0.02n 2370n 0 0.05n
let vs = v(vddd)
foreach s ph1 ph1d ph2 ph2d ph2db ea eab eb ebb
  let n_$s = v($s)/vs
end
let on_a = ((n_ea gt 0.5) + (n_eab lt 0.5)) gt 0
let on_b = ((n_eb gt 0.5) + (n_ebb lt 0.5)) gt 0
let both = on_a * on_b
let outside = ((on_a + on_b) gt 0) * (n_ph2d lt 0.5)
meas tran ovl integ both from=15n to=2363n
meas tran outs integ outside from=15n to=2363n
let in_ph1 = ((on_a + on_b) gt 0) * (((n_ph1 gt 0.5) + (n_ph1d gt 0.5)) gt 0)
meas tran inp1 integ in_ph1 from=15n to=2363n
let in_ph1_ns = inp1*1e9
let overlap_ns = ovl*1e9
let outside_ns = outs*1e9
* cycle 1 (CLK rises at 410.6 ns, BIT = 1): the A side; cycle 2 (BIT = 0): the B side
meas tran tp_r1 when n_ph2d=0.5 rise=1 td=450n
meas tran tp_f1 when n_ph2d=0.5 fall=1 td=450n
meas tran tp2_f1 when n_ph2=0.5 fall=1 td=450n
meas tran tp_r2 when n_ph2d=0.5 rise=1 td=850n
meas tran tp_f2 when n_ph2d=0.5 fall=1 td=850n
meas tran tp2_f2 when n_ph2=0.5 fall=1 td=850n
meas tran t1_r1 when n_ph1=0.5 rise=1 td=650n
meas tran t1d_r1 when n_ph1d=0.5 rise=1 td=650n
meas tran t1_r2 when n_ph1=0.5 rise=1 td=1050n
meas tran t1d_r2 when n_ph1d=0.5 rise=1 td=1050n
meas tran ta_r when n_ea=0.5 rise=1 td=450n
meas tran ta_f when n_ea=0.5 fall=1 td=450n
meas tran tab_f when n_eab=0.5 fall=1 td=450n
meas tran tab_r when n_eab=0.5 rise=1 td=450n
meas tran tb_r when n_eb=0.5 rise=1 td=850n
meas tran tb_f when n_eb=0.5 fall=1 td=850n
meas tran tbb_f when n_ebb=0.5 fall=1 td=850n
meas tran tbb_r when n_ebb=0.5 rise=1 td=850n
let dl = vector(4)
let dl[0] = ta_r - tp_r1
let dl[1] = ta_f - tp_f1
let dl[2] = tb_r - tp_r2
let dl[3] = tb_f - tp_f2
let delay_ns = vecmax(dl)*1e9
let sk = vector(4)
let sk[0] = abs(ta_r - tab_f)
let sk[1] = abs(ta_f - tab_r)
let sk[2] = abs(tb_r - tbb_f)
let sk[3] = abs(tb_f - tbb_r)
let skew_b_max_ns = vecmax(sk)*1e9
* the last enable edge that turns a side off, against the PH1 family and PH2
let offa = ta_f
if tab_r gt offa
  let offa = tab_r
end
let offb = tb_f
if tbb_r gt offb
  let offb = tbb_r
end
let mg = vector(4)
let mg[0] = t1_r1 - offa
let mg[1] = t1d_r1 - offa
let mg[2] = t1_r2 - offb
let mg[3] = t1d_r2 - offb
let off_margin_ns = vecmin(mg)*1e9
let a2 = vector(2)
let a2[0] = offa - tp2_f1
let a2[1] = offb - tp2_f2
let after_ph2_ns = vecmin(a2)*1e9
* 10-90% edges: A side in cycle 1, B side in cycle 2
let emax = 0
foreach s ea eab
  meas tran e_r trig n_$s val=0.1 rise=1 td=450n targ n_$s val=0.9 rise=1 td=450n
  meas tran e_f trig n_$s val=0.9 fall=1 td=450n targ n_$s val=0.1 fall=1 td=450n
  if e_r gt emax
    let emax = e_r
  end
  if e_f gt emax
    let emax = e_f
  end
end
foreach s eb ebb
  meas tran e_r trig n_$s val=0.1 rise=1 td=850n targ n_$s val=0.9 rise=1 td=850n
  meas tran e_f trig n_$s val=0.9 fall=1 td=850n targ n_$s val=0.1 fall=1 td=850n
  if e_r gt emax
    let emax = e_r
  end
  if e_f gt emax
    let emax = e_f
  end
end
let edge_max_ns = emax*1e9
* the DAC's own power over four whole periods (cycles 1 to 4: two A and two B pulses)
meas tran qdac integ i(vvdac) from=410.625n to=1973.125n
let p_dac_uw = -qdac*vs[0]/(4*390.625n)*1e6
echo "overlap_ns = $&overlap_ns"
echo "outside_ns = $&outside_ns"
echo "in_ph1_ns = $&in_ph1_ns"
echo "off_margin_ns = $&off_margin_ns"
echo "after_ph2_ns = $&after_ph2_ns"
echo "delay_ns = $&delay_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_b_max_ns = $&skew_b_max_ns"
echo "p_dac_uw = $&p_dac_uw"
if overlap_ns > 0
  echo "Error: EA and EB both on"
end
if in_ph1_ns > 0
  echo "Error: a DAC enable is on in the PH1 family"
end
.endc
