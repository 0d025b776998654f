* ---------------------------------------------------------------------------
* ctle.sp  behavioural CTLE, one zero and two poles
* ---------------------------------------------------------------------------
.subckt ctle INP INN OUTP OUTN VBN VBP VDD VSS

* tail enable
* The stage is held off while VBP sits within 0.15 V of VDD, as the
* transistor cell is when the bias block is idle.
Benable  enable VSS  V = 1/(1+exp(-(V(VDD,VBP)-0.15)/0.02))

* input difference
Ediff    diff   VSS  INP INN  1

* zero 2 GHz, degeneration pole 6.5 GHz
Rseries  diff   zero  {2.25k*rfac}
Cseries  diff   zero  {35.4f*cfac}
Rshunt   zero   VSS   {1k*rfac}

* gain 1.1 at DC, output pole 16 GHz
Egain    amp    VSS   zero VSS  3.575
Rpole    amp    pole  {1k*rfac}
Cpole    pole   VSS   {9.95f*cfac}

* outputs, 0.6 Vppd soft limit, CM 0.25 V
Boutp    OUTP   VSS   V = V(enable)*(0.25 + 0.15*tanh(V(pole,VSS)/0.3))
Boutn    OUTN   VSS   V = V(enable)*(0.25 - 0.15*tanh(V(pole,VSS)/0.3))

* supply current, 1.5 mW
Bsupply  VDD    VSS   I = 2.14m*V(enable)

.ends ctle
