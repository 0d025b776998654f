* ---------------------------------------------------------------------------
* ctle.sp  source-degenerated PMOS CTLE, resistive loads
* ---------------------------------------------------------------------------
.subckt ctle INP INN OUTP OUTN VBN VBP VDD VSS

* tail sources
Ntail1   src1  VBP  VDD   VDD  pmos_lvt   l=20n  nfin=255   $ 1.1 mA at 4.3 uA a fin, 0.19 V headroom
Ntail2   src2  VBP  VDD   VDD  pmos_lvt   l=20n  nfin=255   $ matches Ntail1

* input pair
Npair1   OUTN  INP  src1  VDD  pmos_slvt  l=20n  nfin=400   $ gm 16.6 mS at gm/Id 15, slvt for CM 0.3 V
Npair2   OUTP  INN  src2  VDD  pmos_slvt  l=20n  nfin=400   $ matches Npair1

* degeneration
Rdegen   src1  src2  {340*rfac}                              $ DC gain 1.1
Cdegen   src1  src2  {280f*cfac}                             $ zero 1.7 GHz, boost 2 at 5 GHz

* loads
Rload1   OUTP  VSS   {234*rfac}                              $ output CM 0.25 V
Rload2   OUTN  VSS   {234*rfac}                              $ matches Rload1

.ends ctle
