* tb_clkgen -- isldsm_clkgen: non-overlap, early/late edges, complement skew, edges, CKC, VDDD power.
* Conditions: the corner's vddd on VDDD (ideal bench supply, its current is the block's power with
* its loads), the corner's temperature. CLK: 2.56 MHz, 50% duty, 0 to vddd with 1 ns edges, through
* 200 Ohm. Loads (estimated switch gates and lines): PH1 120 fF, PH1B 95 fF; PH1D, PH1DB 150 fF;
* PH2 120 fF, PH2B 95 fF; PH2D, PH2DB 60 fF; CKC 30 fF (PH1B and PH2B lost the PMOS gates of the
* top-plate switches, single NMOS now: 26 fF each at tt, from the 6u gate charge). Starts from the DC point with CLK low; edges are measured in the
* third clock period, power over periods 2 to 5.
* Answers the architecture, Timing (non-overlap >= 3 ns at ff_hot, top-plate edges >= 2 ns before the
* bottom-plate ones) and the VDDD share of Power (3 uW at tt for clock generator, switch drivers and
* latch). All thresholds at 50% of vddd, edges 10-90%.
* Figures: gap_min_ns, late_min_ns, skew_b_max_ns, ckc_ok, edge_max_ns, p_vddd_uw, and ph1_ns, ph2_ns
* (PH1 and PH2 high times), ckc_lead_ns (CKC rise after PH1 rise), ckc_fall_ns (PH1 fall after CKC fall).

.param tclk=390.625n
vvddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 200
xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc vddd 0 isldsm_clkgen
c1 ph1 0 120f
c2 ph1b 0 95f
c3 ph1d 0 150f
c4 ph1db 0 150f
c5 ph2 0 120f
c6 ph2b 0 95f
c7 ph2d 0 60f
c8 ph2db 0 60f
c9 ckc 0 30f
* the cross-coupled NORs have one DC state with CLK low (PH2 family high): a hint for the operating point
.nodeset v(ph1)=0 v(ph1d)=0 v(ph2)={vddd} v(ph2d)={vddd}

.control
set noaskquit
save v(vddd) v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(ckc) i(vvddd)
tran 0.02n 1980n 0 0.05n
let vs = v(vddd)
* normalised waveforms: thresholds hold at every supply
foreach s ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc
  let n_$s = v($s)/vs
end
* edge times in period 3 (CLK rises at 801.25 ns; from 791.25 ns every output is steady)
foreach s ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc
  meas tran tr_$s when n_$s=0.5 rise=1 td=791.25n
  meas tran tf_$s when n_$s=0.5 fall=1 td=791.25n
end
* non-overlap, at 50%: every PH1-family edge against every PH2-family edge, both ways
let gaps = vector(8)
let gaps[0] = tr_ph1 - tf_ph2
let gaps[1] = tr_ph1 - tf_ph2d
let gaps[2] = tr_ph1d - tf_ph2
let gaps[3] = tr_ph1d - tf_ph2d
let gaps[4] = tr_ph2 - tf_ph1
let gaps[5] = tr_ph2 - tf_ph1d
let gaps[6] = tr_ph2d - tf_ph1
let gaps[7] = tr_ph2d - tf_ph1d
let gap_min_ns = vecmin(gaps)*1e9
* late bottom-plate edges
let late1 = tf_ph1d - tf_ph1
let late2 = tf_ph2d - tf_ph2
let late_min_ns = late1*1e9
if late2 lt late1
  let late_min_ns = late2*1e9
end
* true/complement alignment: each rising true edge against its falling complement and back
let skews = vector(8)
let skews[0] = abs(tr_ph1 - tf_ph1b)
let skews[1] = abs(tf_ph1 - tr_ph1b)
let skews[2] = abs(tr_ph1d - tf_ph1db)
let skews[3] = abs(tf_ph1d - tr_ph1db)
let skews[4] = abs(tr_ph2 - tf_ph2b)
let skews[5] = abs(tf_ph2 - tr_ph2b)
let skews[6] = abs(tr_ph2d - tf_ph2db)
let skews[7] = abs(tf_ph2d - tr_ph2db)
let skew_b_max_ns = vecmax(skews)*1e9
* CKC: rises after PH1 rises, falls no later than PH1 falls, and is never high with PH2 (whole run
* after the first CLK edge: the time both sit above 50% must be zero)
let both = (n_ckc gt 0.5) * (n_ph2 gt 0.5)
meas tran ckc_ph2_s integ both from=15n to=1975n
let ckc_lead_ns = (tr_ckc - tr_ph1)*1e9
let ckc_fall_ns = (tf_ph1 - tf_ckc)*1e9
let ckc_ok = (ckc_ph2_s lt 1p) & (ckc_lead_ns gt 0) & (ckc_fall_ns ge 0)
* 10-90% edges of every output
let emax = 0
foreach s ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc
  meas tran e_r trig n_$s val=0.1 rise=1 td=791.25n targ n_$s val=0.9 rise=1 td=791.25n
  meas tran e_f trig n_$s val=0.9 fall=1 td=791.25n targ n_$s val=0.1 fall=1 td=791.25n
  if e_r gt emax
    let emax = e_r
  end
  if e_f gt emax
    let emax = e_f
  end
end
let edge_max_ns = emax*1e9
let ph1_ns = (tf_ph1 - tr_ph1)*1e9
meas tran tf2_ph2 when n_ph2=0.5 fall=2 td=791.25n
let ph2_ns = (tf2_ph2 - tr_ph2)*1e9
* VDDD power with the loads, over four whole clock periods (2 to 5)
meas tran qdd integ i(vvddd) from=410.625n to=1973.125n
let p_vddd_uw = -qdd*vs[0]/(4*390.625n)*1e6
echo "gap_min_ns = $&gap_min_ns"
echo "late_min_ns = $&late_min_ns"
echo "skew_b_max_ns = $&skew_b_max_ns"
echo "ckc_ok = $&ckc_ok"
echo "edge_max_ns = $&edge_max_ns"
echo "p_vddd_uw = $&p_vddd_uw"
echo "ph1_ns = $&ph1_ns"
echo "ph2_ns = $&ph2_ns"
echo "ckc_lead_ns = $&ckc_lead_ns"
echo "ckc_fall_ns = $&ckc_fall_ns"
if ckc_ok = 0
  echo "Error: CKC overlaps PH2 or does not follow PH1"
end
.endc
