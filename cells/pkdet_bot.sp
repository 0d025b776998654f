* ---------------------------------------------------------------------------
* pkdet_bot.sp  closed-loop bottom peak detector with reset and hold
* ---------------------------------------------------------------------------
.subckt pkdet_bot IN OUT PDRST PDHOLD HALF VTT VBN VBP VDD VSS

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
Ncut    cut     cutg    source VSS   nmos_rvt  l=20n nfin=16  $ wide, drops little at 40 uA
Nchg    OUT     drive   cut    VSS   nmos_rvt  l=20n nfin=8   $ rvt for hold leakage

* creep cut
* Outside reset Ncut opens once the replica Nsen carries less than the 0.5 uA
* trickle bleed. Without it the bottom crept 0.3 mV a pulse at ss. Reset keeps
* the switch closed, so the trickle point is unchanged.
Nsen    sense   drive   VSS    VSS   nmos_rvt  l=20n nfin=8   $ replica of Nchg
Nsref   sense   trickle VDD    VDD   pmos_lvt  l=20n nfin=1   $ 0.5 uA, equal to the trickle bleed
Nap1    cutg    sense   VDD    VDD   pmos_lvt  l=20n nfin=1   $ NAND of sense and RESETB, minimum size
Nap2    cutg    resetb  VDD    VDD   pmos_lvt  l=20n nfin=1   $ NAND of sense and RESETB, minimum size
Nan1    cutg    sense   nandn  VSS   nmos_lvt  l=20n nfin=1   $ NAND of sense and RESETB, minimum size
Nan2    nandn   resetb  VSS    VSS   nmos_lvt  l=20n nfin=1   $ NAND of sense and RESETB, minimum size

* reset bleed
Nbsw    bleed   resetb  VDD    VDD   pmos_rvt  l=20n nfin=1   $ rvt for hold leakage
Nbsrc   OUT     trickle bleed  VDD   pmos_lvt  l=20n nfin=1   $ 0.5 uA, small so acquire ends near the reset point
Nrefn   trickle VBN     VSS    VSS   nmos_lvt  l=20n nfin=1   $ 5 uA reference
Nrefp   trickle trickle VDD    VDD   pmos_lvt  l=20n nfin=10  $ 10:1 mirror for the trickle bleed

* fast discharge early in reset
* The first 0.35 ns of PDRST (0.5 ns at ss) adds a 20 uA bleed, so a full-swing
* trough is cleared early in the reset window and the detector settles at the
* 0.5 uA tracking point before PDRST falls. With 100 kohm the window took 1 ns
* of the 1.2 ns at ss and the dark reference was held before the loop settled.
Rdelay  PDRST   late    {50k*rfac}
Cdelay  late    VSS     {10f*cfac}
Nlp     lateb   late    VDD    VDD   pmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nln     lateb   late    VSS    VSS   nmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nlbp    lated   lateb   VDD    VDD   pmos_lvt  l=20n nfin=1   $ restores polarity
Nlbn    lated   lateb   VSS    VSS   nmos_lvt  l=20n nfin=1   $ restores polarity
* The window switch sits at OUT so that the node below it is held by the
* bleed source in reset. In the other order that node was set by leakage
* alone and stalled the DC point at -40 C.
Nfwin   OUT     lated   window VDD   pmos_lvt  l=20n nfin=4   $ gates the early window
Nfsrc   window  VBP     fast   VDD   pmos_lvt  l=20n nfin=4   $ 20 uA fast bleed
Nfsw    fast    resetb  VDD    VDD   pmos_rvt  l=20n nfin=4   $ rvt for hold leakage
* HALF adds a second 20 uA bleed to the window, so the early window clears the
* doubled hold capacitance as fast as the single one at full rate. It shares
* Nfsw, because a switch of its own to VDD doubled the hold leakage.
Nhsrc   window  VBP     hfast  VDD   pmos_lvt  l=20n nfin=4   $ 20 uA, equal to Nfsrc
Nhsel   hfast   halfb   fast   VDD   pmos_rvt  l=20n nfin=4   $ rvt, leaks little at HALF = 0

* hold clamp on charger gate
Nclamp  drive   PDHOLD  VSS    VSS   nmos_lvt  l=20n nfin=4   $ overrides the 20 uA tail

* hold capacitors
Chold   OUT     VSS     {20f*cfac}
Nhalfn  OUT     HALF    extra  VSS   nmos_rvt  l=20n nfin=2   $ pass gate, low leakage
Nhalfp  OUT     halfb   extra  VDD   pmos_rvt  l=20n nfin=2   $ pass gate, upper range
Cextra  extra   VSS     {20f*cfac}
* The spare capacitor is parked at VTT while HALF is low, near the dark level,
* so HALF rising shares little charge onto a held node and one reset window
* can take it back. Parked at VSS it pulled a bottom held at 0.15 V below an
* 80 mVpp trough, which one window at ss could not undo. Left floating, its
* node had only leakage to set it, which stalled the DC point at -40 C.
Nparkn  extra   halfb   VTT    VSS   nmos_rvt  l=20n nfin=1   $ rvt, leaks little in half-rate hold
Nparkp  extra   HALF    VTT    VDD   pmos_rvt  l=20n nfin=1   $ passes VTT where the nmos alone is weak
.ends pkdet_bot
