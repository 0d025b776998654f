* ---------------------------------------------------------------------------
* limamp.sp  behavioural limiting amplifier
* ---------------------------------------------------------------------------
.subckt limamp INP INN OUTP OUTN IDLE VBN VBP VDD VSS

* tail enable
* The stage is held off while VBP sits within 0.15 V of VDD, as the
* transistor cell is when the bias block is idle.
Benable  enable VSS  V = 1/(1+exp(-(V(VDD,VBP)-0.15)/0.02))

* input pole 10 GHz
Ediff    diff   VSS   INP INN  1
Rpole    diff   pole  {1k*rfac}
Cpole    pole   VSS   {15.9f*cfac}

* gain 1.8, 0.45 Vppd limit, CM 0.25 V
Boutp    OUTP   VSS   V = V(enable)*(0.25 + 0.1125*tanh(1.8*V(pole,VSS)/0.225))
Boutn    OUTN   VSS   V = V(enable)*(0.25 - 0.1125*tanh(1.8*V(pole,VSS)/0.225))

* supply current, 1.5 mW
Bsupply  VDD    VSS   I = 2.14m*V(enable)

.ends limamp
