* ---------------------------------------------------------------------------
* subtractor.sp  Behavioural peak-average subtractor with limiting
* ---------------------------------------------------------------------------
.subckt subtractor SIG TOP BOT OUTP OUTN VBN VBP VDD VSS
.param itail = 0.885m
.param slope = 10.0

* tail enable
* The tail is off while VBP sits within 0.15 V of VDD, as in the idle state.
Benable  enable VSS   V = 1/(1 + exp(-(v(VDD,VBP) - 0.15)/0.02))

* averaging network
Rtop     TOP    vavg  {5k*rfac}
Rbot     BOT    vavg  {5k*rfac}
Cavg     vavg   VSS   {110f*cfac}
Csig     SIG    VSS   {10f*cfac}

* steered tail current
Bp       VDD    OUTP  I = {itail/2}*v(enable,VSS)*(1 + tanh({slope}*v(SIG,vavg)))
Bn       VDD    OUTN  I = {itail/2}*v(enable,VSS)*(1 - tanh({slope}*v(SIG,vavg)))

* loads, pair output conductance and drain capacitance
Rp       OUTP   VSS   {280*rfac}
Rn       OUTN   VSS   {280*rfac}
Rpair    OUTP   OUTN  {4.65k*rfac}
Cp       OUTP   VSS   {32f*cfac}
Cn       OUTN   VSS   {32f*cfac}
.ends subtractor
