* isldsm_int1 -- first integrator, x1 += 0.4 (u - v): Cs1 = 0.75 pF, Ci1 = 1.875 pF a side, amp1
* the summing node sp_p feeds back from amp1's OUTN, so X1P is amp1's OUTN and X1N its OUTP
.subckt isldsm_int1 INP INN X1P X1N VCM VREFP VREFN IBIAS PH1 PH1B PH1D PH1DB PH2 PH2B
+ PH2D PH2DB EA EAB EB EBB RST CODE0 CODE1 CODE2 CODE3 CODE4 VDDA VDDD VSS
* ---- P side
* input switches: two transmission gates in parallel (repeated instances), Ron x C <= 4 ns at ss_cold
XSIPA INP   bp_p PH1D PH1DB VDDD VSS isldsm_tg
XSIPB INP   bp_p PH1D PH1DB VDDD VSS isldsm_tg
* three PMOS units at VREFP against one NMOS at VREFN: equal reference paths, so the top-plate
* switch's charge splits alike on both sides when PH2 opens (one unit moved x1 by -0.43 mV at ff_hot)
XSRPA VREFP bp_p EAB  VDDD isldsm_swp
XSRPC VREFP bp_p EAB  VDDD isldsm_swp
XSRPD VREFP bp_p EAB  VDDD isldsm_swp
XSRPB VREFN bp_p EB   VSS  isldsm_swn
* unit 9u x 9u (about 125 fF): Cs1 6 units, Ci1 15, exactly 0.4
XCSP  bp_p tp_p cap_cmim w=9e-6 l=9e-6 m=6
XSTP1 tp_p vicm PH1 VSS isldsm_swn
XSTP2 tp_p sp_p PH2 VSS isldsm_swn
XCIP  sp_p X1P cap_cmim w=9e-6 l=9e-6 m=15
* reset: each Ci1 holds VCM - VICM, the split-biased inverter's output and input common modes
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
