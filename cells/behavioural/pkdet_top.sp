* ---------------------------------------------------------------------------
* pkdet_top.sp  behavioural closed-loop top peak detector
* ---------------------------------------------------------------------------
.subckt pkdet_top IN OUT PDRST PDHOLD HALF VTT VBN VBP VDD VSS
.param gloop = 60u  chold = 6f

* control decode
Breset  isreset  VSS  V = 0.5*(1 + tanh(40*(V(PDRST,VSS)  - V(VDD,VSS)/2)))
Bhold   isheld   VSS  V = 0.5*(1 + tanh(40*(V(PDHOLD,VSS) - V(VDD,VSS)/2)))
Bhalf   isdouble VSS  V = 0.5*(1 + tanh(40*(V(HALF,VSS)   - V(VDD,VSS)/2)))
Bbias   isbiased VSS  V = 0.5*(1 + tanh(40*(V(VBN,VSS)    - 0.15)))

* charge only upward unless in reset
Bcharge VSS  node  I = {gloop} * V(isbiased) / (1 + V(isdouble)) *
+                      ( V(isreset) * V(IN,node)
+                      + (1 - V(isreset)) * (1 - V(isheld)) * V(IN,node) * 0.5*(1 + tanh(200*V(IN,node))) )

* hold capacitor and leakage
Chold   node   VSS  {chold*cfac}
Rleak   node   VSS  {1G*rfac}
Eout    OUT    VSS  node  VSS  1
.ends pkdet_top
