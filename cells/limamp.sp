* ---------------------------------------------------------------------------
* limamp.sp  resistively loaded PMOS limiting amplifier
* ---------------------------------------------------------------------------
.subckt limamp INP INN OUTP OUTN IDLE VBN VBP VDD VSS

* tail source
Ntail    src     VBP   VDD  VDD  pmos_lvt   l=20n  nfin=255   $ 1.14 mA into 188 ohm, 0.45 Vppd limit

* input pair
Npair1   OUTN    INP   src  VDD  pmos_slvt  l=20n  nfin=340   $ gm/Id 18 for gain 1.8
Npair2   OUTP    INN   src  VDD  pmos_slvt  l=20n  nfin=340   $ matches Npair1

* pull-up header
* The pull-ups draw about 1.2 mA with the tail off, so they are cut in idle.
* Both share one header, which carries only their common-mode current and
* leaves the differential load at 188 ohm.
Nhead    pullup  IDLE  VDD  VDD  pmos_lvt   l=20n  nfin=384   $ 18 ohm, output CM 3 mV low at 0.95 mA

* split loads
* The pull-ups lift the output CM to 0.25 V. The limited swing is set by the
* tail current into the 188 ohm Thevenin load alone.
Rdown1   OUTP    VSS   {233*rfac}                              $ Thevenin 188 ohm with Rup1
Rup1     pullup  OUTP  {955*rfac}                              $ lifts output CM to 0.25 V
Rdown2   OUTN    VSS   {233*rfac}                              $ matches Rdown1
Rup2     pullup  OUTN  {955*rfac}                              $ matches Rup1

.ends limamp
