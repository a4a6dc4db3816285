* isldsm_int2 -- second integrator: Cs2x = 0.4 pF (0.8), Cs2d = 0.32 pF (0.64), Ci2 = 0.5 pF per
* side, amp2, sampling and DAC switches (the architecture, Loop and Timing):
*   PH1D  Cs2x bottom plates take x1 (X1P on the P side); Cs2d bottom plates at VCM
*   PH1   top plates of both at amp2's VICM
*   PH2D  Cs2x bottom plates shorted across (moves 0.8 x1); Cs2d bottom plates to the references
*         by the DAC enables (EA: P side to VREFP; EB the opposite), moving -0.64 v
*   PH2   top plates to the summing nodes; X2P = amp2 OUTN, X2N = amp2 OUTP (as in isldsm_int1)
*   RST   NMOS switches take the summing nodes to VICM and the outputs to VCM (Ci2 holds VCM - VICM).
* Unit capacitor: cap_cmim 3.65u x 3.65u (about 20 fF): Cs2x = 20, Cs2d = 16, Ci2 = 25 units.
* Switches: isldsm_tg where the voltage is anywhere in the range (x1, the shorted plates, VCM: a single
* NMOS at VCM sits near its threshold at ss_cold and stopped the mod run there); isldsm_swn at VICM,
* VREFN and the resets, isldsm_swp at VREFP (tb_tg).
* Wire loads are estimates, marked CW.
.subckt isldsm_int2 X1P X1N X2P X2N VCM VREFP VREFN IBIAS PH1 PH1B PH1D PH1DB PH2 PH2B
+ PH2D PH2DB EA EAB EB EBB RST CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VDDD VSS
* ---- Cs2x, both sides: sample x1, then short the bottom plates across
XSXP  X1P  bx_p PH1D PH1DB VDDD VSS isldsm_tg
XSXN  X1N  bx_n PH1D PH1DB VDDD VSS isldsm_tg
XSXS  bx_p bx_n PH2D PH2DB VDDD VSS isldsm_tg
XCXP  bx_p tp_p cap_cmim w=3.65e-6 l=3.65e-6 m=20
XCXN  bx_n tp_n cap_cmim w=3.65e-6 l=3.65e-6 m=20
* ---- Cs2d, both sides: VCM in PH1D, the references in PH2D
XSDP0 VCM   bd_p PH1D PH1DB VDDD VSS isldsm_tg
XSDPA VREFP bd_p EAB  VDDD isldsm_swp
XSDPB VREFN bd_p EB   VSS  isldsm_swn
XCDP  bd_p tp_p cap_cmim w=3.65e-6 l=3.65e-6 m=16
XSDN0 VCM   bd_n PH1D PH1DB VDDD VSS isldsm_tg
XSDNA VREFN bd_n EA   VSS  isldsm_swn
XSDNB VREFP bd_n EBB  VDDD isldsm_swp
XCDN  bd_n tp_n cap_cmim w=3.65e-6 l=3.65e-6 m=16
* ---- top plates, integrating capacitors, reset
XSTP1 tp_p vicm PH1 VSS isldsm_swn
XSTP2 tp_p sp_p PH2 VSS isldsm_swn
XSTN1 tp_n vicm PH1 VSS isldsm_swn
XSTN2 tp_n sp_n PH2 VSS isldsm_swn
XCIP  sp_p X2P cap_cmim w=3.65e-6 l=3.65e-6 m=25
XCIN  sp_n X2N cap_cmim w=3.65e-6 l=3.65e-6 m=25
XSZP1 sp_p vicm RST VSS isldsm_swn
XSZP2 X2P  VCM  RST VSS isldsm_swn
XSZN1 sp_n vicm RST VSS isldsm_swn
XSZN2 X2N  VCM  RST VSS isldsm_swn
* ---- amplifier: sp_p -> OUTN = X2P, sp_n -> OUTP = X2N
XA sp_p sp_n X2N X2P VCM vicm IBIAS PH1 PH1B PH2 PH2B RST CODE0 CODE1 CODE2 CODE3 CODE4
+ VDDA VSS isldsm_amp2
* ---- wire loads (estimate)
CWXP bx_p VSS 5f
CWXN bx_n VSS 5f
CWDP bd_p VSS 5f
CWDN bd_n VSS 5f
CWTP tp_p VSS 5f
CWTN tp_n VSS 5f
CWSP sp_p VSS 5f
CWSN sp_n VSS 5f
CWVI vicm VSS 10f
.ends isldsm_int2
