* ---------------------------------------------------------------------------
* subtractor.sp  PMOS pair amplifying signal minus peak average
* ---------------------------------------------------------------------------
.subckt subtractor SIG TOP BOT OUTP OUTN VBN VBP VDD VSS

* ===========================================================================
* Reference average
* ===========================================================================
Rtop     TOP   vavg  {10k*rfac}  $ 20 uA at most from a follower at 400 mVpp
Rbot     BOT   vavg  {10k*rfac}  $ matches Rtop
* VAVG is decoupled to VSS because its 5 kohm source cannot hold it against
* the Cgs of Nref, which would otherwise cut the bandwidth to about 6 GHz.
Cavg     vavg  VSS   {100f*cfac}

* ===========================================================================
* Input pair
* ===========================================================================
Ntail    tail  VBP   VDD   VDD  pmos_lvt  l=20n nfin=188  $ 0.89 mA sets the 0.45 Vppd limit
Nsig     OUTN  SIG   tail  VDD  pmos_lvt  l=20n nfin=400  $ gm/Id near 20 for gain 2.2
Nref     OUTP  vavg  tail  VDD  pmos_lvt  l=20n nfin=400  $ matches Nsig

* ===========================================================================
* Loads
* ===========================================================================
Rloadp   OUTP  VSS   {280*rfac}  $ CM 0.23 V with the DAC half current
Rloadn   OUTN  VSS   {280*rfac}  $ matches Rloadp
.ends subtractor
