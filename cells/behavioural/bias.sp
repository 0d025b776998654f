* ---------------------------------------------------------------------------
* bias.sp  behavioural bias mirror with idle clamp
* ---------------------------------------------------------------------------
.subckt bias IBIAS IDLE VBN VBP VDD VSS

* reference diodes
Vsense   IBIAS  nref  0
Nref     nref   nref  VSS VSS nmos_lvt l=20n nfin=4   $ sets VBN at 20 uA
Fmirror  pref   VSS   Vsense 1
Npref    pref   pref  VDD VDD pmos_lvt l=20n nfin=4   $ sets VBP at 20 uA

* idle clamp
Bidle    asleep VSS   V = 1/(1+exp(-(V(IDLE,VSS)-V(VDD,VSS)/2)/0.02))
Bvbn     vbnout VSS   V = V(nref,VSS)*(1-V(asleep))
Bvbp     vbpout VSS   V = V(pref,VSS) + V(VDD,pref)*V(asleep)

* line decoupling, 100 ps wake
Rvbn     vbnout VBN   {2k*rfac}
Cvbn     VBN    VSS   {50f*cfac}
Rvbp     vbpout VBP   {2k*rfac}
Cvbp     VBP    VDD   {50f*cfac}

* line driver current, off in idle
Bsupply  VDD    VSS   I = 160u*(1-V(asleep))

.ends bias
