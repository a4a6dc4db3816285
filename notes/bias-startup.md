# isldsm_bias: the core did not start from its zero-current state at ss_cold

## Failure
tb_bias_startup, case (b) (supply up, core held at zero current by bench switches, released at
5 us), ss_cold (1.08 V, 0 C): IB1 stayed at 8e-5 uA until the end of the run (60 us); the supply
ramp of case (a) started it. At tt the same bench passed (settle 5.8 us).

## Cause
The start-up leg's detector was a stack of four PMOS diodes (0.15u/10u) from VDDA to SU_ON, against
MNSD, an NMOS on NGATE, pulling SU_ON down. At zero current both carry only leakage, so SU_ON sits
where four diode drops at pA meet MNSD's off current. In the held state at ss_cold the run showed
0.21, 0.24, 0.28 and 0.31 V across the four diodes and SU_ON at 45 mV: the kick device MNSK
(gate on SU_ON) stayed off and nothing lifted the core. The stack cannot be both weak enough to
cost little once running (1.32 V across it at ff_hot) and strong enough to lift SU_ON at 1.08 V
and 0 C: a weak pull-up against a leakage is a race that the slow, cold, low-supply corner loses.

## Fix
A detector that compares two copies of the core's own NMOS instead of a pull-up against a leakage:
MNSA (0.15u/40u on NGATE, source on VSS) pulls SU_ON down; MNSB (same size on NGATE, source on the
resistor's top, RTOP) is mirrored 1:3 by MPSM/MPSX onto SU_ON. At zero current RTOP = 0 and SU_ON
gets three times MNSA's current: high. Running, RTOP = n UT ln8 cuts MNSB's current by 8, so SU_ON
gets 3/8 of MNSA's current: low (15-25 mV), below NGATE. MNSK now injects from PGATE into NGATE
(pulls the PMOS gates down and lifts MN1's gate together) and is held off running by its gate
sitting below its source. The leg's running current is a ratio of the core's, about 1 nA.

A first cut with MNSK at 0.15u/5u lifted SU_ON to only 0.45 V in the held state at ss_cold: at pA
the pull-up onto SU_ON meets the kick device's gate leakage. MNSK at 0.15u/1u (a fifth of the gate
area) gives 0.72 V there, and 0.22 nA of leakage at ff_hot.

## Run
tb_bias_startup at tt, ss_cold, ff_hot, sf_hot, fs_cold: started = 1 at all five; settle_us 3.16,
3.25, 2.98, 3.64, 2.85 us (case (a), which includes the 2 us ramp); settle_b_us 1.0-1.2 us. Start-up
leg once running: su_res_pct 0.14-0.35 % of the core's current (isu_na 0.57-1.77 nA, ikick_na up
to 0.22 nA at ff_hot). Control case (c), SU_ON held at VSS: at ss_cold IB1 is still 0 at 10 us
after release (kick_needed = 1); at tt, ff_hot and sf_hot the core's own leakage starts it without the
kick within 10 us, at fs_cold it reaches 0.24 of 0.45 uA by then.
