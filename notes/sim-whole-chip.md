# Whole-chip transients: cost and the simulator options that fail

## Failure
The first whole-chip run (isldsm_core, tt, code 16, the trim's current measurement: 27 cycles)
took 138 s: 5.1 s a simulated clock cycle on one thread, 456 time points a cycle. At that cost the
mod bench alone (288 cycles plus the trim) would take about 35 minutes a corner, against CI's
30-minute aim (the design review, R6).

## What was tried (same deck, tt, one thread)
| options (all with method=gear, reltol=1e-4 unless named) | result |
|---|---|
| default trtol 7, sparse solver | 5.1 s a cycle |
| KLU | 4.2 s a cycle; 'timestep too small' after 69 cycles with trtol 30 (node vcm) |
| reltol 1e-3 (with or without KLU) | 'timestep too small' after 17 cycles (node vrefp, node ib2) |
| trtol 30, sparse solver, gmin 1e-15 | 2.9 s a cycle; at ss_cold 'timestep too small' after 93 cycles (node vcm) |
| trtol 30, sparse solver, gmin 1e-12 (ngspice's default) | 2.8 s a cycle; tt 293 cycles without a failure, ss_cold 'timestep too small' after 106 cycles (node vcm) |
| trtol 30, gmin 1e-12, rshunt 1e14 | 'timestep too small' after 14 cycles at ss_cold |
| default trtol 7, sparse solver, gmin 1e-12 | about 4 s a cycle; ss_cold past 110 cycles without a failure |

## Cause
The kit's PSP models dominate: about 370 MOS at 9-11 ms a time point. The truncation-error
control on the clock edges and the comparator's regeneration sets most time points; looser
Newton tolerances make the kit's MOS stop with 'timestep too small', as the kit notes warn.

## Fix
Whole-chip transients (mod, trim, start-up, the cycle-cost run) use reltol 1e-4, the default
trtol, gmin 1e-12 and the sparse solver ('chip' options in tcl/spice.tcl); leaf benches, the amp
staircase, loop gains and noise keep gmin 1e-15. The faster trtol 30 is given up: a run that stops
is worth nothing. The trim's first run of a code is 24 cycles after RST (three 8-cycle windows): in the first sign-off
run, runs of 16 cycles needed the 64-cycle rerun for about 40 % of the codes, since the first
window after RST still settles by 0.5-0.9 %; the second and third agree. .ci/run prints the cycle cost at tt.

The start-up bench (power-up from zero, uic) stops with 'timestep too small' with trtol 30 (node
vdda_a after 4.7 us with gmin 1e-15, after 6.3 us with gmin 1e-12, tt); with the default trtol 7 it
runs through. It keeps trtol 7.

## The operating point at ss_cold and fs_cold
The first sign-off run's trims at ss_cold and fs_cold stopped at t = 0: gmin and source stepping
failed and the transient operating point gave 'timestep too small' (node vcm); more operating-point
iterations and hints for the comparator's latch and the bias core did not help. The runs started
with CLK low, in PH2, where Cs2x's bottom plates are shorted to each other and to nothing else:
a node pair with no DC path, held only by junction leakage, which the slow process at 27 C makes too
small. Started with CLK high (PH1: the plates on x1, which RST holds at VCM) the same ss_cold deck
converges and runs; so does a power-up from zero (uic). The chip benches now start in PH1.

## A trim trial that stopped at ss_cold, mismatch sample 2

### Failure
In the sign-off run of CI on 2026-12-23, and again in `signoff sim signoff/isldsm.toml trim
--corner ss_cold --samples 2` on the landed design, the trim at ss_cold, mismatch sample 2, stopped
in its fifth trial (code 23) with 'Timestep too small; time = 8.00781e-06, timestep = 2.5e-20:
trouble with node "vcm"'. The deck of that trial, rerun alone, stops at the same time point.

### What the run shows
The stop is at 20.5 clock periods, exactly the bench clock's falling-edge breakpoint (the end of
PH1). The 20 ns steps before it are quiet: the modulator runs its idle pattern (1 1 0 0), the x1
and x2 swings are normal, VCM sits at 0.599998 V, the comparator has decided. The first step after
the breakpoint does not converge, and every smaller step fails too, down to 2.5e-20 s, where the
20 pF at the VCM pin (the bench's reference decoupling) is a conductance of about 1e9 S in the
companion model, far beyond what the solver's double precision resolves against the 1e-13 A
current tolerance of the run. The same deck runs through with each one of: ngspice's default
abstol and vntol (1e-12 A, 1e-6 V); abstol 1e-12 alone; vntol 1e-6 alone; gmin 1e-15; the VCM pin
capacitor at 2 pF. A 10 ns maximum step did not help. No device in the chip was found at fault:
every change to the circuit or the options moves the trajectory, so runs of this kind cannot pin
the stop to one device.

### Cause and fix
The whole-chip options carried abstol 1e-13 A and vntol 1e-7 V, ten times below ngspice's
defaults; the first step after a breakpoint that needs a second Newton try can then no longer
converge at the largest capacitor, and the step collapses. The currents that the benches read are
microamperes (the trim's 0.25 % windows are 36 nA at 14.5 uA), so 1e-12 A is still five orders
below them. Whole-chip transients now run at ngspice's default abstol, vntol and gmin with
method=gear and reltol 1e-4 ('chip' options in tcl/spice.tcl), which the kit notes also measured
12 % faster under CI's load. The trim is also one continuing run now (no restart at each code).
Run after the change: `signoff sim signoff/isldsm.toml trim --corner ss_cold --samples 2`, both
samples finish (codes 22 and 25, errors 0.72 % and 1.06 %, 66 cycles each, schematic).

## The trim as one continuing run
Each trial of the first trim started a new run from RST: about 26 cycles a code at least, and
156 cycles a search, 31 searches in CI. The search now runs one transient in ngspice's pipe mode
and changes the code sources between windows (spice::session, trim::settle). On the landed design
at tt: 8-cycle windows within 0.5 % take 90 cycles a search (code 16, 14.477 uA); 4-cycle windows
within 0.5 % take 46 but read code 24 0.5 % low while the current still relaxed after the code
step (its CMFB time constant, about 8 cycles); 4-cycle windows within 0.25 % take 62 cycles and
find the same code and current (16, 14.475 uA). The error left when two successive windows agree
is about their difference times tau over the window, so the last holds the current as well as the
first; it is the trim's settling test now.

## A held-grid run that stopped at fs_cold, 1.32 V, 0 C

### Failure
In CI on the commits of 2026-12-23 (the run that ended after 4719 s), the mod bench at fs_cold
stopped in the held grid: the code that the fs_cold trim found, held at 1.32 V and 0 C, gave
'Timestep too small; time = 4.02837e-07, timestep = 2.5e-20: trouble with node "vcm"', 1.03 clock
periods after the start, still in RST. Run alone outside signoff (fs process, 1.32 V, 0 C, codes 0
to 28 in steps of 4) only code 4 stops, at 4.02804e-07 s, in 6 s of simulation.

### What the run shows
The stop falls 12 ns after the rising CLK edge, where the comparator's clock rises, the StrongARM
regenerates (its outputs at 3.5e10 V/s) and the PH1D edge lands within the same nanosecond. The
same deck passes that point with each one of: chgtol 1e-16, abstol 1e-11, vntol 1e-5, rshunt 1e12,
method=trap; the VCM pin capacitor at 19 or 21 pF, its resistor at 900 Ohm, 1 or 10 Ohm in series
with it; 2 ns bench clock edges; a maximum step of 10, 15, 19 or 25 ns. gmin 1e-12 stops the same
way. So the stop is no property of the circuit: it is one unlucky sequence of time points, which
any small change moves away. Tightening the tolerances to be safe costs much more (chgtol 1e-16:
8.7 s a cycle against 3.6 s with abstol 1e-11, fs, 1.32 V, 0 C).

### Fix
A whole-chip transient that stops with 'Timestep too small' runs once more from its start with the
maximum step 5 % shorter, 19 ns instead of 20 ns: the same circuit and tolerances, another sequence
of time points (spice::run for the mod and crossing runs, trim::once for the trim's continuing runs
and the held grid). The run prints that it ran again, the cycles of both runs count in CI's budget,
and a second stop fails the bench. Run after the change: the held run of code 4 at fs, 1.32 V, 0 C
stops, runs again and settles at 10.409 uA (14 chip cycles in all, schematic).

## Stops that the retry did not save: mod at ff_hot, start-up at fs_cold

### Failure
In CI on 2026-12-24 (clean clone of the commit that set the bench minutes), the mod bench at
ff_hot stopped with 'Timestep too small' 289 clock periods into its 293 (node vcm), and its
rerun with the 19 ns step stopped again after 40 cycles (t = 15.8206 us, node vcm). The start-up
deck at fs_cold stopped at t = 10.15625 us (node vdda_a). Both decks, rerun alone from their run
folders, stop at the same time points.

### What the runs show
The node that ngspice names is no clue: its convergence test stops at the first node of the list
that fails, and vcm (mod) and vdda_a (start-up) are the first nodes not set by a source. Rerun
with ngdebug, the operating point's first iterations give NaN at that node; the transient's
messages were cut off after the tenth warning. The stops fall on the bench clock's edges (0.27 ns
into a falling edge, or 12 ns after a rising one, where the comparator regenerates). ITL4 of 30
or 100 changes nothing (ngspice raises it to 100 anyway), and KLU stops at the same time point as
the sparse solver, so the solver's pivoting is not the cause. Counted over 100-cycle runs of the
rerun's deck (ff_hot, code 9 held, 1.32 V, 70 C; amp1 extracted, the other leaves from their
schematics), six maximum steps from 17 to 22 ns each:

| options | runs that stopped | time a cycle, 4 runs sharing the cores |
|---|---|---|
| trtol 7 (whole-chip options until now) | 3 of 6 (KLU: 2 of 6) | 5.4 s |
| trtol 7, maximum step 4.6-5.6 ns | 1 of 6 | |
| trtol 3 | 1 of 6 | 6.4 s |
| trtol 1 | 0 of 6 | 7.9 s |
| trtol 7, 2 ns clock edges | 0 of 6 | |
| trtol 7, clock from a smooth source (tanh, no breakpoints) | 6 of 6, within 16 cycles | |
| trtol 7, method=trap | 0 of 6 | 5.3 s, against 6.5 s for gear run beside it |

The smooth clock stops within one maximum step before an edge: without the pulse source's
breakpoints, the step runs into the edge. So the stops come where one time step has to carry a
fast edge through the kit's MOS, and fewer stops come with shorter steps on the edges. The 2 ns
edge is not taken: the benches' clock has a 1 ns edge by the architecture.

### What was tried in CI
The mod bench's 288-cycle run and the start-up deck ran with trtol 1 in the next CI on a clean
clone (2026-12-24, commit bc74c40). It did not hold: the mod run at ff_hot stopped after 105
cycles (t = 41.2112 us, 0.3 ns into a falling CLK edge, node vcm), and the start-up deck at ff_hot
stopped at t = 18.1644 us, again 0.3 ns into a falling edge, with clk_b (the output of the clock
generator's input inverter) as the node that failed. That run was stopped there; trtol 1 cost
about 46 % more a cycle and did not remove the stops, so it was taken out again.

More counts on the same 100-cycle ff_hot deck: bypass=0 stops at exactly the same time point as
the default (so device bypass plays no part, and the stop is fixed by the trajectory). A
transistor of the input inverter's size, swept slowly through Vds = 0 at ff_hot with its gate at
0.9 V, shows no jump in its gate charge. method=trap, which counted best in the table above, ran
the start-up decks of fs_cold and ff_hot that had stopped, but stopped the ss_cold start-up deck
after 33 cycles (t = 12.9088 us), which gear runs through; so it was not taken either.

### A snapshot to resume from: tried, not faithful
ngspice 45 saves the state of a paused transient (snsave) and loads it into a new process
(`snload DECK FILE`, then `resume`). On the ff_hot deck (code 9, the -6 dBFS tone) a run paused at
3.906 us was saved and resumed in a new process. The resumed run is not the run it continues: 0.1
us after the restart x1p is 0.7703 V against 0.7865 V in the run that went on in memory, and the
VDDA current over the next 5 cycles is 14.92 uA against 17.60 uA. The run paused and resumed in
memory (`stop when`, `resume`) is the same as the run that never paused (17.604 uA, x1p 0.69682 V
at 5.8 us, to the digits printed). Nor does the resumed run keep the vectors from before the
snapshot. So snapshots are not used.

### A shunt capacitance on every node: tried, stops
`.option cshunt=1e-17` (10 aF from every node to ground) on the same ff_hot deck, 100 cycles, seven
maximum steps (17-23 ns): the 17 ns run stopped after 2.5 cycles (0.3 ns into a falling edge,
node vcm). Not taken.

### Trapezoidal against gear, counted
The same 100-cycle decks with method=trap (reltol 1e-4, trtol 7), seven maximum steps 17-23 ns
each, 2026-12-24:

| corner (code, held at the corner's supply and temperature) | runs that stopped |
|---|---|
| ff_hot (code 9) | 0 of 7 (with the 6 counted above: 0 of 13) |
| fs_cold (code 20) | 0 of 3 |
| ss_cold (code 25) | 2 of 4, after 55 and 66 cycles (18 ns after a rising edge; 8 ns after a falling one) |

Gear stopped 3 of 6 at ff_hot, and had not stopped at ss_cold in the CI runs. So each method
stops where the other runs: trapezoidal at ss_cold, gear at ff_hot. The two agree: at tt, code
16, 25 cycles of the tone, trapezoidal against gear gives the VDDA current over the last 15
cycles 14.5328 against 14.5334 uA, x1 at two instants -0.17101 against -0.17049 V and 0.09838
against 0.09861 V, x2 -0.23274 against -0.23247 V and 0.16101 against 0.16192 V, and the x1 peak
0.53283 against 0.53336 V; trapezoidal took 90 s against 131 s.

### The mod run at ff_hot, trapezoidal
`tclsh tcl/mod.tcl ff_hot` (code 9 from its trim) stopped under trapezoidal after 127 cycles (t =
49.6219 us, 12 ns after a rising edge), and the mod run at ss_cold at 21.5025 us, exactly where
the stand-alone ss_cold deck with the same maximum step had stopped: a stop is fixed by the deck.
So neither method alone carries every corner's 293 cycles.

### A pause before the stop
The fs_cold deck that gear stops at 4.02804e-07 s (code 4, 1.32 V, 0 C, the held grid's run of
the recorded CI) runs through when the same deck pauses (`stop when time = T`, then `resume`) at
3.98e-07, 4.00e-07 or 4.02e-07 s: the pause puts a time point there, and the steps after it are
another sequence. Before the pause the run is the same run (a pause at a clock edge, where a time
point lies anyway, changes nothing: the VDDA current over cycles 10-15 to all printed digits).

### Fix
Every whole-chip transient (mod, the trims and the held grid, start-up, the cycle cost) runs as a
ladder of attempts (spice::next_attempt in tcl/spice.tcl), each from its start: trapezoidal; if it
stops, gear; if that stops too, the attempt that went farthest once more with a pause 2 ns before
its stop; then once more with a pause before each stop it met (4 ns before the new one). A stop in
the fourth attempt fails the run. A replay is the same run up to its pause, so it meets no new
stop before it. Trapezoidal goes first since it costs 30 % less a cycle. The trims replay their
search, which makes the same choices up to the pause. The start-up bench became a command bench
(tcl/run_deck.tcl on benches/startup.sp) so that it runs the same ladder; signoff runs a deck
only once. The failed attempts' cycles count in CI's cycle count. The tests retry/* run the
ladder on a stand-in simulator that stops as told; on the fs_cold deck above, gear stops, and its
replay with the pause passes (batch run and continuing run alike).

### Under signoff: one attempt
The CI run of 2026-12-24 on commit 3f0e0c5 (trapezoidal first, the ladder behind it) ran every
mod run's 293 cycles at all five corners under trapezoidal without a stop, and three runs stopped
under trapezoidal and passed as gear: the trim at fs_cold (1.2 V, 27 C, code 16 at 14.4674 us) in
the amp and the mod bench, and the start-up at ss_cold (12.9088 us, the time at which it had
stopped before). signoff still gave those runs no value, since their output reported the stop:
signoff voids a bench run in which ngspice reported an error. So under signoff a whole-chip run is
one attempt, and a stop fails its rows; the ladder serves the make targets. Since a stop is fixed
by the deck, the runs that trapezoidal is recorded to stop start with gear, which ran those same
decks in the CI run on commit efb367e (spice::gear_first): trim sessions at fs_cold, and the
start-up at ss_cold. Gear in turn stopped the mod run at ff_hot and the start-up at fs_cold in that
run, which trapezoidal ran on 3f0e0c5. This holds for these decks only: a change to a circuit or a
bench draws the stops anew, and a new stop shows as a failed row in CI, with its time in the log.

### Status
Open. The cause of the stops in the kit's models is not found. Under signoff each run is one
attempt with the method that its recorded runs passed with; outside signoff the ladder makes a
run survive them.

## The start-up at ss_cold stopped under both methods

### Failure
In CI on commit 585da2b (the PH2 refresh and the tail replica) the start-up deck at ss_cold,
which the start-up runs gear on, stopped at 19.9403 us (node vdda_a); the same sign-off deck rerun
alone with trapezoidal stopped at 10.17 us. Under signoff's one attempt that deck had no method
left, and trapezoidal stopped the deck at tt too (7.04532 us).

### Cause and fix
The deck held both cases, the supply ramp (a) and the released bias core (b), as two whole
modulators in one circuit: one matrix and one sequence of time points, set by the union of both
chips' edges and truncation errors, so a stop in either case stops both. The cases share nothing,
so each is now a deck and a run of its own (benches/startup_ramp.sp, benches/startup_release.sp;
tcl/startup.tcl runs both and prints the worse settle time as settle_us). Their circuit lines,
options and headers are the same as before. Cut from CI's sign-off decks of 585da2b and run alone
at all five corners with each method (20 runs, one thread each, 8 at a time):

| case | method | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| a, ramp | trapezoidal | stop 10.5609 us | ran | ran | ran | ran |
| a, ramp | gear | ran | ran | ran | ran | ran |
| b, release | trapezoidal | ran | ran | ran | ran | ran |
| b, release | gear | ran | ran | stop 16.4188 us | ran | ran |

A run took 250-340 s under trapezoidal and 370-405 s under gear, with eight sharing the cores.
Under signoff the ramp at tt starts with gear (spice::gear_first), the other nine with
trapezoidal. This is again a record of these decks, not a cure of D4: 2 stops in 20 runs of 61
cycles, one under each method.

## Why no smaller step recovers (a reading of ngspice's code, not a measurement)
Every stop ends with the step cut to 2.5e-20 s after one step near an edge did not converge. In
ngspice's transient loop a step that does not converge is cut by 8 and retried, and the retry's
first Newton iteration starts from the solution vector that the failed iteration left behind. The
kit's MOS models run as OSDI devices, and ngspice's OSDI load (src/osdi/osdiload.c in ngspice's
sources, read in a public copy) evaluates every device at that vector (prev_solve is CKTrhsOld)
with no predictor step; the built-in models instead start a retried step from a prediction out
of their own stored history. So once one step near an edge fails and leaves its iterate far off,
every smaller step starts from the same far-off point, and none converges. This fits what the runs
show: shorter steps on the edges (trtol 1, 2 ns edges, a 5 ns maximum step) make a first failure
rarer, and a pause before the stop, which moves the sequence of steps, passes it. It is a property
of the simulator's OSDI interface, not of the circuit; nothing in the project can change it, so a
run's first failure has to be avoided, and the records above are how.

## An operating point with no solution: a trim at ss, mismatch sample 3 (2026-12-25)

### Failure
In CI on commit f738153 (the bias core on the trim code, the redrawn clock generator) the trim at
ss_cold, 1.2 V, 27 C, mismatch sample 3 ended before its first time point: 'Transient op failed,
timestep too small', after dynamic and true gmin stepping and source stepping had failed, every
node NaN. The other samples and corners found their operating points.

### Cause and fix
The deck's nodeset gave the phases of the clock generator their PH1 state and nothing else; from
there Newton's iterations left the bias core, whose loop has a zero-current state too, and never
came back. The same deck (cut from CI's run folder, operating point only) converges without the
nodeset, and with the nodeset plus the bias core's gates near their running point (PGATE at VDDA -
0.45 V, NGATE at 0.3 V; the solution has 0.752 and 0.212 V), with either clock generator. The chip's
nodeset (chip::nodeset) now holds both. A nodeset is a hint for the first iterations, not a
constraint: the solution is ngspice's.

Also in that run, two trims stopped 7-8 ns after a rising CLK edge, 2.3 and 6.2 us after their
last code change; the redrawn clock generator was withdrawn for it (notes, the clock generator
redrawn). The code pins now reach the chip through 10 kOhm and 1 pF (a register's output on its
wire), so that a code step no longer lands within one time point on the bias and tail arrays' gate
switches: the schematic trim at tt that had stopped at 18.37 us under trapezoidal then ran its
whole search.

## 2 ns bench clock edges stopped trims (2026-12-25)
With the bench clock's edges at 2 ns (the architecture allows 1 to 2 ns; chosen for the design
review's E4 after 0 of 6 stops in mod runs at ff_hot under gear), CI's trims stopped far more often
than before: two of the first twelve in the CI run of f738153, two of about twelve in the run of
d370911 (ss_cold sample 3 at 30.66 us, ff_hot sample 4 at 12.90 us, trapezoidal). Counted on the
same circuit (`signoff sim signoff/isldsm.toml trim --corner ss_cold --samples 4`, trapezoidal, one
attempt each): 2 ns edges with the merged extraction 1 of 4 stopped (CI), the same under gear 1 of 4,
2 ns edges with signoff's extraction 2 of 4, 1 ns edges with the merged extraction 0 of 4. The bench
clock has 1 ns edges again; the stops' cause stays open (D4).

## The capacitor spacing for M5.f drew four stops anew (2026-12-26)

### Failure
In CI on commit 5a380e0 (amp1's capacitors moved 0.3 um for the wide-metal space rule; the
extraction 630.1 fF against 633.1) four whole-chip runs stopped, each in signoff's one attempt,
under trapezoidal: the trim bench at ss_cold (1.2 V, 27 C) in mismatch samples 1 and 2 (20.7194
and 22.2819 us), the same at sf_hot in sample 2 (3.52978 us), and the start-up ramp at ff_hot
(8.60623 us). Every other run of that CI ran through (its isldsm rows failed only there and in the
pending rows).

### Runs
`signoff sim signoff/isldsm.toml trim --corner ss_cold --samples 4` and the same at sf_hot, with
those trims on gear (their decks the same as CI's but for the method): all eight ran, codes 22-25
(ss_cold) and 14-17 (sf_hot), trim_current at most 0.79 and 1.23 % (amp1 extracted, the other
leaves from their schematics). `signoff sim ... startup
--corner ff_hot` with the ramp on gear stopped it at 13.2938 us; the same with a pause 2 ns before
(13.2918 us) ran through, settle_us 7.02 (the same netlists).

### Fix
The three trims start with gear (gear_first in tcl/spice.tcl), and the start-up ramp at ff_hot
starts with gear and a pause at 13.2918 us (first_pauses: a run's first attempt may pause, as a
replay of the ladder does; test retry/first_pauses). Again a record of these decks, not a cure of
D4: a change to a circuit draws the stops anew.
