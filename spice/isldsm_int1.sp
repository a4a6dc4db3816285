* isldsm_int1 -- first integrator: Cs1 = 0.75 pF, Ci1 = 1.875 pF per side (0.4), amp1, sampling and
* DAC switches. Delaying, single sampling (the architecture, Loop and Timing):
*   PH1D  bottom plates of Cs1 take the input (INP on the P side)        PH1  top plates at VICM
*   PH2D  bottom plates to the references by the DAC enables             PH2  top plates to the
*         (EA: P side to VREFP, N side to VREFN; EB the opposite)              summing nodes
*   so X1P - X1N moves by 0.4 (u - v) each PH2. The summing node sp_p (amp INP) feeds back from
*   the amplifier's OUTN, so X1P = amp OUTN and X1N = amp OUTP.
*   RST closes an NMOS switch (isldsm_swn: a reset has time) from each summing
*   node to VICM and from each output to VCM: each Ci1 then
*   holds VCM - VICM, the input and output common modes of the split-biased inverter.
* Unit capacitor: cap_cmim 9u x 9u (about 125 fF): Cs1 = 6 units, Ci1 = 15 units, exact 0.4.
* Switches (tb_tg, Ron x C <= 4 ns with the 1 kOhm source on Cs1 at ss_cold): the inputs anywhere in
* the range, two isldsm_tg in parallel (repeated instances: ngspice can drop an m= on a subcircuit);
* the top plates and summing nodes at VICM (0.31-0.40 V) and VREFN, a single NMOS (isldsm_swn);
* VREFP, three PMOS units (isldsm_swp, repeated instances) in parallel, so that the two reference
* paths have the same on-resistance (one NMOS at VREFN 180-340 Ohm, one PMOS at VREFP 2.3-3.8 times
* that over the corners; three PMOS 158-367 Ohm). When PH2 opens the top-plate switch, its channel
* charge splits between the summing node and Cs1, whose bottom plate still sits on its reference
* through that path: with one PMOS unit the split differed by side, and a charge of about 0.8 fC
* differential, signed by BIT, moved x1 by -0.43 mV in PH1 at ff_hot (notes/noise-refresh-term.md).
* Wire loads are estimates (a few fF a node), marked CW.
.subckt isldsm_int1 INP INN X1P X1N VCM VREFP VREFN IBIAS PH1 PH1B PH1D PH1DB PH2 PH2B
+ PH2D PH2DB EA EAB EB EBB RST CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VDDD VSS
* ---- P side
XSIPA INP   bp_p PH1D PH1DB VDDD VSS isldsm_tg
XSIPB INP   bp_p PH1D PH1DB VDDD VSS isldsm_tg
XSRPA VREFP bp_p EAB  VDDD isldsm_swp
XSRPC VREFP bp_p EAB  VDDD isldsm_swp
XSRPD VREFP bp_p EAB  VDDD isldsm_swp
XSRPB VREFN bp_p EB   VSS  isldsm_swn
XCSP  bp_p tp_p cap_cmim w=9e-6 l=9e-6 m=6
XSTP1 tp_p vicm PH1 VSS isldsm_swn
XSTP2 tp_p sp_p PH2 VSS isldsm_swn
XCIP  sp_p X1P cap_cmim w=9e-6 l=9e-6 m=15
XSZP1 sp_p vicm RST VSS isldsm_swn
XSZP2 X1P  VCM  RST VSS isldsm_swn
* ---- N side
XSINA INN   bp_n PH1D PH1DB VDDD VSS isldsm_tg
XSINB INN   bp_n PH1D PH1DB VDDD VSS isldsm_tg
XSRNA VREFN bp_n EA   VSS  isldsm_swn
XSRNB VREFP bp_n EBB  VDDD isldsm_swp
XSRNC VREFP bp_n EBB  VDDD isldsm_swp
XSRND VREFP bp_n EBB  VDDD isldsm_swp
XCSN  bp_n tp_n cap_cmim w=9e-6 l=9e-6 m=6
XSTN1 tp_n vicm PH1 VSS isldsm_swn
XSTN2 tp_n sp_n PH2 VSS isldsm_swn
XCIN  sp_n X1N cap_cmim w=9e-6 l=9e-6 m=15
XSZN1 sp_n vicm RST VSS isldsm_swn
XSZN2 X1N  VCM  RST VSS isldsm_swn
* ---- amplifier: sp_p -> OUTN = X1P, sp_n -> OUTP = X1N
XA sp_p sp_n X1N X1P VCM vicm IBIAS PH1 PH1B PH2 PH2B RST CODE0 CODE1 CODE2 CODE3 CODE4
+ VDDA VSS isldsm_amp1
* ---- wire loads (estimate)
CWBP bp_p VSS 10f
CWBN bp_n VSS 10f
CWTP tp_p VSS 5f
CWTN tp_n VSS 5f
CWSP sp_p VSS 5f
CWSN sp_n VSS 5f
CWVI vicm VSS 10f
.ends isldsm_int1
