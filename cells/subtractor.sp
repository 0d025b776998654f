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
* Source resistors widen the pair's range for the DAC's reach, because at ff
* the DAC's full scale is within 2 % of the tail and cannot grow. The loads
* are raised to hold the gain.
Nsig     OUTN  SIG   sigsource  VDD  pmos_slvt  l=20n nfin=320  $ slvt drops the tail node 55 mV for the stack at ss
Nref     OUTP  vavg  refsource  VDD  pmos_slvt  l=20n nfin=320  $ matches Nsig
Rsigsource  sigsource  tail  {12*rfac}  $ cuts Gm about 10 % and widens the range as much
Rrefsource  refsource  tail  {12*rfac}  $ matches Rsigsource

* ===========================================================================
* Loads
* ===========================================================================
* Above about 0.29 V at ss the DAC's steering devices and the pair lose
* drain headroom and the gain falls.
Rloadp   OUTP  VSS   {312*rfac}  $ CM 0.26 V at tt, holds the gain against Rsigsource
Rloadn   OUTN  VSS   {312*rfac}  $ matches Rloadp
.ends subtractor
