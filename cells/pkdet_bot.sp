* ---------------------------------------------------------------------------
* pkdet_bot.sp  closed-loop bottom peak detector with reset and hold
* ---------------------------------------------------------------------------
.subckt pkdet_bot IN OUT PDRST PDHOLD HALF VBN VBP VDD VSS

* control inverters
Nrp     resetb  PDRST   VDD    VDD   pmos_lvt  l=20n nfin=1   $ local inverter, light load
Nrn     resetb  PDRST   VSS    VSS   nmos_lvt  l=20n nfin=1   $ local inverter, light load
Nfp     halfb   HALF    VDD    VDD   pmos_lvt  l=20n nfin=1   $ static select, minimum size
Nfn     halfb   HALF    VSS    VSS   nmos_lvt  l=20n nfin=1   $ static select, minimum size

* error amplifier
Ntail   tail    VBP     VDD    VDD   pmos_lvt  l=20n nfin=4   $ 20 uA tail
Nina    drive   IN      tail   VDD   pmos_slvt l=20n nfin=8   $ low vsg for headroom at 0.35 V
Ninb    mirror  OUT     tail   VDD   pmos_slvt l=20n nfin=8   $ matched to Nina
Nlda    drive   mirror  VSS    VSS   nmos_slvt l=20n nfin=2   $ balance level keeps charger near off
Nldb    mirror  mirror  VSS    VSS   nmos_slvt l=20n nfin=2   $ matched to Nlda

* charger from hold node
Nlim    source  VBN     VSS    VSS   nmos_lvt  l=20n nfin=8   $ caps charge current at 40 uA
Nchg    OUT     drive   source VSS   nmos_rvt  l=20n nfin=8   $ rvt for hold leakage

* reset bleed
Nbsw    bleed   resetb  VDD    VDD   pmos_rvt  l=20n nfin=1   $ rvt for hold leakage
Nbsrc   OUT     trickle bleed  VDD   pmos_lvt  l=20n nfin=1   $ 0.5 uA, small so acquire ends near the reset point
Nrefn   trickle VBN     VSS    VSS   nmos_lvt  l=20n nfin=1   $ 5 uA reference
Nrefp   trickle trickle VDD    VDD   pmos_lvt  l=20n nfin=10  $ 10:1 mirror for the trickle bleed

* fast discharge early in reset
* The first 0.7 ns of PDRST adds a 20 uA bleed, so a full-swing trough is
* cleared within the reset window while the final tracking runs at 0.5 uA.
Rdelay  PDRST   late    {100k*rfac}
Cdelay  late    VSS     {10f*cfac}
Nlp     lateb   late    VDD    VDD   pmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nln     lateb   late    VSS    VSS   nmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nlbp    lated   lateb   VDD    VDD   pmos_lvt  l=20n nfin=1   $ restores polarity
Nlbn    lated   lateb   VSS    VSS   nmos_lvt  l=20n nfin=1   $ restores polarity
Nfsw    fast    resetb  VDD    VDD   pmos_rvt  l=20n nfin=4   $ rvt for hold leakage
Nfwin   window  lated   fast   VDD   pmos_lvt  l=20n nfin=4   $ gates the early window
Nfsrc   OUT     VBP     window VDD   pmos_lvt  l=20n nfin=4   $ 20 uA fast bleed

* hold clamp on charger gate
Nclamp  drive   PDHOLD  VSS    VSS   nmos_lvt  l=20n nfin=4   $ overrides the 20 uA tail

* hold capacitors
Chold   OUT     VSS     {20f*cfac}
Nhalfn  OUT     HALF    extra  VSS   nmos_rvt  l=20n nfin=2   $ pass gate, low leakage
Nhalfp  OUT     halfb   extra  VDD   pmos_rvt  l=20n nfin=2   $ pass gate, upper range
Cextra  extra   VSS     {20f*cfac}
.ends pkdet_bot
