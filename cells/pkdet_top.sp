* ---------------------------------------------------------------------------
* pkdet_top.sp  closed-loop top peak detector with reset and hold
* ---------------------------------------------------------------------------
.subckt pkdet_top IN OUT PDRST PDHOLD HALF VTT VBN VBP VDD VSS

* control inverters
Nhp     holdb   PDHOLD  VDD    VDD   pmos_lvt  l=20n nfin=2   $ local inverter, light load
Nhn     holdb   PDHOLD  VSS    VSS   nmos_lvt  l=20n nfin=2   $ local inverter, light load
Nfp     halfb   HALF    VDD    VDD   pmos_lvt  l=20n nfin=1   $ static select, minimum size
Nfn     halfb   HALF    VSS    VSS   nmos_lvt  l=20n nfin=1   $ static select, minimum size

* error amplifier
Ntail   tail    VBN     VSS    VSS   nmos_lvt  l=20n nfin=4   $ 20 uA tail
Nina    drive   IN      tail   VSS   nmos_slvt l=20n nfin=4   $ slvt keeps the tail saturated at 0.35 V
Ninb    mirror  OUT     tail   VSS   nmos_slvt l=20n nfin=4   $ matched to Nina
* Nlda is 5:4 against the diode so that the charger is nearly off at balance.
* With equal devices the top crept 15 mV past the peak at ss, twice the bottom.
Nlda    drive   mirror  VDD    VDD   pmos_slvt l=20n nfin=5   $ 5:4 against Nldb holds the charger off at balance
Nldb    mirror  mirror  VDD    VDD   pmos_slvt l=20n nfin=4   $ diode of the mirror

* charger into hold node
Nlim    source  VBP     VDD    VDD   pmos_lvt  l=20n nfin=8   $ caps charge current at 40 uA
Ncut    cut     cutb    source VDD   pmos_rvt  l=20n nfin=16  $ wide, drops little at 40 uA
Nchg    OUT     drive   cut    VDD   pmos_rvt  l=20n nfin=8   $ rvt for hold leakage

* creep cut
* Outside reset Ncut opens once the replica Nsen carries less than 1 uA. Near
* balance the charger alone kept about 0.1 uA flowing at ss, so the top crept
* 4.5 mV over the preamble and missed delta = 0.01. At 0.5 uA, the trickle
* bleed, it still crept 1.1 mV on the second pulse. Reset keeps the switch
* closed, so the trickle point is unchanged.
Nsen    sense   drive   VDD    VDD   pmos_rvt  l=20n nfin=8   $ replica of Nchg
Nsref   sense   trickle VSS    VSS   nmos_lvt  l=20n nfin=2   $ 1 uA, twice the trickle bleed
Nnp1    norp    sense   VDD    VDD   pmos_lvt  l=20n nfin=1   $ NOR of sense and PDRST, minimum size
Nnp2    cutb    PDRST   norp   VDD   pmos_lvt  l=20n nfin=1   $ NOR of sense and PDRST, minimum size
Nnn1    cutb    sense   VSS    VSS   nmos_lvt  l=20n nfin=1   $ NOR of sense and PDRST, minimum size
Nnn2    cutb    PDRST   VSS    VSS   nmos_lvt  l=20n nfin=1   $ NOR of sense and PDRST, minimum size

* reset bleed
Nbsw    bleed   PDRST   VSS    VSS   nmos_rvt  l=20n nfin=1   $ rvt for hold leakage
Nbsrc   OUT     trickle bleed  VSS   nmos_lvt  l=20n nfin=1   $ 0.5 uA, small so acquire ends near the reset point
Nrefp   trickle VBP     VDD    VDD   pmos_lvt  l=20n nfin=1   $ 5 uA reference
Nrefn   trickle trickle VSS    VSS   nmos_lvt  l=20n nfin=10  $ 10:1 mirror for the trickle bleed

* fast discharge early in reset
* The first 0.35 ns of PDRST (0.5 ns at ss) adds a 20 uA bleed, so a full-swing
* peak is cleared early in the reset window and the detector settles at the
* 0.5 uA tracking point before PDRST falls. With 100 kohm the window took 1 ns
* of the 1.2 ns at ss and the dark reference was held before the loop settled.
Rdelay  PDRST   late    {50k*rfac}
Cdelay  late    VSS     {10f*cfac}
Nlp     lateb   late    VDD    VDD   pmos_lvt  l=20n nfin=1   $ sharpens the RC edge
Nln     lateb   late    VSS    VSS   nmos_lvt  l=20n nfin=1   $ sharpens the RC edge
* The window switch sits at OUT so that the node below it is held by the
* bleed source in reset. In the other order that node was set by leakage
* alone and stalled the DC point at -40 C.
Nfwin   OUT     lateb   window VSS   nmos_lvt  l=20n nfin=4   $ gates the early window
Nfsrc   window  VBN     fast   VSS   nmos_lvt  l=20n nfin=4   $ 20 uA fast bleed
Nfsw    fast    PDRST   VSS    VSS   nmos_rvt  l=20n nfin=4   $ rvt for hold leakage
* HALF adds a second 20 uA bleed to the window, so the early window clears the
* doubled hold capacitance as fast as the single one at full rate. It shares
* Nfsw, because a switch of its own to VSS doubled the hold leakage.
Nhsrc   window  VBN     hfast  VSS   nmos_lvt  l=20n nfin=4   $ 20 uA, equal to Nfsrc
Nhsel   hfast   HALF    fast   VSS   nmos_rvt  l=20n nfin=4   $ rvt, leaks little at HALF = 0

* hold clamp on charger gate
Nclamp  drive   holdb   VDD    VDD   pmos_lvt  l=20n nfin=4   $ overrides the 20 uA tail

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
.ends pkdet_top
