* ---------------------------------------------------------------------------
* idac8.sp  Behavioural 8-bit offset-binary steering DAC
* ---------------------------------------------------------------------------
.subckt idac8 D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VBN VBP VDD VSS
.param ilsb = 2.92u
.param edge = 0.02

* ladder enable
Benable  enable VSS   V = 1/(1 + exp(-(v(VDD,VBP) - 0.15)/0.02))

* input code
Bcode    code   VSS   V = 128*(1 + tanh((v(D7,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       + 64*(1 + tanh((v(D6,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       + 32*(1 + tanh((v(D5,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       + 16*(1 + tanh((v(D4,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       +  8*(1 + tanh((v(D3,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       +  4*(1 + tanh((v(D2,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       +  2*(1 + tanh((v(D1,VSS) - v(VDD,VSS)/2)/{edge}))/2
+                       +  1*(1 + tanh((v(D0,VSS) - v(VDD,VSS)/2)/{edge}))/2
Rcode    code   VSS   {1meg*rfac}

* steered ladder currents
Bp       VDD    OUTP  I = {ilsb}*v(enable,VSS)*v(code,VSS)
Bn       VDD    OUTN  I = {ilsb}*v(enable,VSS)*(256 - v(code,VSS))
Cp       OUTP   VSS   {16f*cfac}
Cn       OUTN   VSS   {16f*cfac}
.ends idac8
