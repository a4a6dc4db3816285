* tb_bias -- isldsm_bias: the three output currents and the core's own VDDA current.
* Measures: IB1..IB3 sourced into 0.5 V (a voltage source per output, current read from it) and
* the block's VDDA current with the outputs taken out (iq_ua), at the corner's supply and
* temperature; then the same process over VDDA 1.08 / 1.2 / 1.32 V x 0 / 27 / 70 C. IB1 there is
* printed as a ratio to its value at the process's nominal point, 1.2 V and 27 C (ib1_ua_nom):
* supply alone at 27 C (ib1_r_1v08, ib1_r_1v32), temperature alone at 1.2 V (ib1_r_0c,
* ib1_r_70c), and the extremes of the whole grid (ib1_r_min, ib1_r_max, ib_lo_pct, ib_hi_pct;
* budget +-25 %, in_budget = 1 when met). Last, IB3 at the ends of the pin range (0.25 V and
* VDDA-0.35 V at 1.2 V, compliance).
* Answers: architecture row isldsm_bias (0.5 uA each at tt; +-25 % over 1.08-1.32 V and 0-70 C at a
* process corner; core current about 1 uA or less).
* Every figure comes from a transient (supply ramped from 0 in 2 us, start-up leg active), averaged
* over 35-40 us; a failed measure fails the bench, and a core that does not start prints started = 0
* and an error.

* supply through 10 Ohm of source impedance, 2 us ramp
vsup vsupi 0 pwl(0 0 2u {vdd})
rsup vsupi vdda 10
cdec vdda 0 1p
* outputs held at the consumer's diode voltage; the current is read from the source
vo1 ib1 0 0.5
vo2 ib2 0 0.5
vo3 ib3 0 {vo3}
.param vo3=0.5
xdut ib1 ib2 ib3 vdda 0 isldsm_bias

.control
set num_threads=1
save i(vsup) i(vo1) i(vo2) i(vo3)
set ok = 1

* ---- at the corner's conditions
tran 20n 40u
meas tran isup avg i(vsup) from=35u to=40u
meas tran i1 avg i(vo1) from=35u to=40u
meas tran i2 avg i(vo2) from=35u to=40u
meas tran i3 avg i(vo3) from=35u to=40u
let ib1_ua = i1*1e6
let ib2_ua = i2*1e6
let ib3_ua = i3*1e6
let iq_ua = (-isup - i1 - i2 - i3)*1e6
let itot_ua = -isup*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "iq_ua = $&iq_ua"
echo "ivdda_total_ua = $&itot_ua"
if ib1_ua lt 0.2
  set ok = 0
end

* ---- IB1 over supply and temperature at this process; reference 1.2 V, 27 C (first point)
set k = 0
foreach t 27 0 70
  foreach v 1.2 1.08 1.32
    alterparam vdd=$v
    reset
    set temp = $t
    tran 20n 40u
    meas tran ig avg i(vo1) from=35u to=40u
    let g = ig*1e6
    set g$k = "$&g"
    let kk = $k + 1
    set k = "$&kk"
  end
end
let grid = vector(9)
let grid[0] = $g0
let grid[1] = $g1
let grid[2] = $g2
let grid[3] = $g3
let grid[4] = $g4
let grid[5] = $g5
let grid[6] = $g6
let grid[7] = $g7
let grid[8] = $g8
let ib_lo_pct = (vecmin(grid)/grid[0] - 1)*100
let ib_hi_pct = (vecmax(grid)/grid[0] - 1)*100
* ratios against the process's nominal point (1.2 V, 27 C): supply alone, temperature alone,
* then the whole grid (supply and temperature together)
let r = grid/grid[0]
let ib1_r_1v08 = r[1]
let ib1_r_1v32 = r[2]
let ib1_r_0c = r[3]
let ib1_r_70c = r[6]
let ib1_r_min = vecmin(r)
let ib1_r_max = vecmax(r)
let ib_lo_pct = (ib1_r_min - 1)*100
let ib_hi_pct = (ib1_r_max - 1)*100
echo "ib1_ua_nom = $g0"
echo "ib1_r_1v08 = $&ib1_r_1v08"
echo "ib1_r_1v32 = $&ib1_r_1v32"
echo "ib1_r_0c = $&ib1_r_0c"
echo "ib1_r_70c = $&ib1_r_70c"
echo "ib1_ua_0c_1v08 = $g4"
echo "ib1_ua_70c_1v32 = $g8"
echo "ib1_r_min = $&ib1_r_min"
echo "ib1_r_max = $&ib1_r_max"
echo "ib_lo_pct = $&ib_lo_pct"
echo "ib_hi_pct = $&ib_hi_pct"
let in_budget = (ib_lo_pct gt -25) & (ib_hi_pct lt 25)
echo "in_budget = $&in_budget"
if vecmin(grid) lt 0.2
  set ok = 0
end

* ---- compliance of IB3 at the ends of the pin range, 1.2 V, 27 C
alterparam vdd=1.2
alterparam vo3=0.25
reset
set temp = 27
tran 20n 40u
meas tran ic1 avg i(vo3) from=35u to=40u
let c1 = ic1*1e6
echo "ib3_ua_0v25 = $&c1"
alterparam vo3=0.85
reset
set temp = 27
tran 20n 40u
meas tran ic2 avg i(vo3) from=35u to=40u
let c2 = ic2*1e6
echo "ib3_ua_0v85 = $&c2"

echo "started = $ok"
if $ok = 0
  echo "Error: isldsm_bias did not start (output current below 0.2 uA)"
end
.endc
