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
* Tail
* ===========================================================================
* The tail node follows SIG down but stays at VAVG plus one Vsg when SIG rises,
* so it moves about 0.12 V between the nulls of the DAC's end codes. A single
* tail device lost 9 to 22 % of its current over that swing and fell below the
* DAC's full scale, so code 0 could not be nulled. The wide lower device holds
* the upper one's drain, which keeps the change to 3 % at tt and ff and 9 % at
* ss, where the DAC's own current is far below the tail.
Ntailupper  tailmid  VBP   VDD      VDD  pmos_lvt   l=20n nfin=284  $ 0.89 mA with Ntaillower at every corner
Ntaillower  tail     VBP   tailmid  VDD  pmos_lvt   l=20n nfin=852  $ three times Ntailupper, so it shields the upper drain

* ===========================================================================
* Input pair
* ===========================================================================
Nsig     OUTN  SIG   tail  VDD  pmos_slvt  l=20n nfin=320  $ slvt drops the tail node 55 mV for the stack at ss; 320 fins reach 117 mV at ff
Nref     OUTP  vavg  tail  VDD  pmos_slvt  l=20n nfin=320  $ matches Nsig

* ===========================================================================
* Loads
* ===========================================================================
Rloadp   OUTP  VSS   {280*rfac}  $ CM 0.23 V with the DAC half current
Rloadn   OUTN  VSS   {280*rfac}  $ matches Rloadp
.ends subtractor
