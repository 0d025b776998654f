* ---------------------------------------------------------------------------
* pkdet_top.sp  closed-loop top peak detector with reset and hold
* ---------------------------------------------------------------------------
.subckt pkdet_top IN OUT PDRST PDHOLD HALF VBN VBP VDD VSS

* control inverters
Nhp     holdb   PDHOLD  VDD    VDD   pmos_lvt  l=20n nfin=2   $ local inverter, light load
Nhn     holdb   PDHOLD  VSS    VSS   nmos_lvt  l=20n nfin=2   $ local inverter, light load
Nfp     halfb   HALF    VDD    VDD   pmos_lvt  l=20n nfin=1   $ static select, minimum size
Nfn     halfb   HALF    VSS    VSS   nmos_lvt  l=20n nfin=1   $ static select, minimum size

* error amplifier
Ntail   tail    VBN     VSS    VSS   nmos_lvt  l=20n nfin=4   $ 20 uA tail
Nina    drive   IN      tail   VSS   nmos_slvt l=20n nfin=4   $ slvt keeps the tail saturated at 0.35 V
Ninb    mirror  OUT     tail   VSS   nmos_slvt l=20n nfin=4   $ matched to Nina
Nlda    drive   mirror  VDD    VDD   pmos_slvt l=20n nfin=2   $ balance level keeps charger near off
Nldb    mirror  mirror  VDD    VDD   pmos_slvt l=20n nfin=2   $ matched to Nlda

* charger into hold node
Nlim    source  VBP     VDD    VDD   pmos_lvt  l=20n nfin=8   $ caps charge current at 40 uA
Nchg    OUT     drive   source VDD   pmos_rvt  l=20n nfin=8   $ rvt for hold leakage

* reset bleed
Nbsw    bleed   PDRST   VSS    VSS   nmos_rvt  l=20n nfin=1   $ rvt for hold leakage
Nbsrc   OUT     trickle bleed  VSS   nmos_lvt  l=20n nfin=1   $ 0.5 uA, small so acquire ends near the reset point
Nrefp   trickle VBP     VDD    VDD   pmos_lvt  l=20n nfin=1   $ 5 uA reference
Nrefn   trickle trickle VSS    VSS   nmos_lvt  l=20n nfin=10  $ 10:1 mirror for the trickle bleed

* fast discharge early in reset
* The first 0.7 ns of PDRST adds a 20 uA bleed, so a full-swing peak is
* cleared within the reset window while the final tracking runs at 0.5 uA.
Rdelay  PDRST   late    {100k*rfac}
Cdelay  late    VSS     {10f*cfac}
Nlp     lateb   late    VDD    VDD   pmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nln     lateb   late    VSS    VSS   nmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nfsw    fast    PDRST   VSS    VSS   nmos_rvt  l=20n nfin=4   $ rvt for hold leakage
Nfwin   window  lateb   fast   VSS   nmos_lvt  l=20n nfin=4   $ gates the early window
Nfsrc   OUT     VBN     window VSS   nmos_lvt  l=20n nfin=4   $ 20 uA fast bleed

* hold clamp on charger gate
Nclamp  drive   holdb   VDD    VDD   pmos_lvt  l=20n nfin=4   $ overrides the 20 uA tail

* hold capacitors
Chold   OUT     VSS     {20f*cfac}
Nhalfn  OUT     HALF    extra  VSS   nmos_rvt  l=20n nfin=2   $ pass gate, low leakage
Nhalfp  OUT     halfb   extra  VDD   pmos_rvt  l=20n nfin=2   $ pass gate, upper range
Cextra  extra   VSS     {20f*cfac}
.ends pkdet_top
