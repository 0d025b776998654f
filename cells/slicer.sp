* ---------------------------------------------------------------------------
* slicer.sp  PMOS-input StrongARM slicer with 5-bit offset trim
* ---------------------------------------------------------------------------
.subckt slicer INP INN CK T4 T3 T2 T1 T0 Q QB VBN VBP VDD VSS

* ===========================================================================
* Clock inversion
* ===========================================================================
Nckn    ckb        CK         VSS        VSS   nmos_lvt  l=20n nfin=2   $ 1 fF tail and reset load in 6 ps
Nckp    ckb        CK         VDD        VDD   pmos_lvt  l=20n nfin=3   $ matches the NMOS edge

* ===========================================================================
* StrongARM core
* ===========================================================================
Ntail   tail       ckb        VDD        VDD   pmos_slvt l=20n nfin=10  $ holds tail near 0.6 V at full pair current
Ninp    drainp     INP        tail       VDD   pmos_slvt l=20n nfin=10  $ pair gm sets 5 mV resolution
Ninn    drainn     INN        tail       VDD   pmos_slvt l=20n nfin=10  $ pair gm sets 5 mV resolution

* cross-coupled regeneration
Nrgpp   decn       decp       drainp     VDD   pmos_lvt  l=20n nfin=4   $ regeneration gm against output load
Nrgpn   decp       decn       drainn     VDD   pmos_lvt  l=20n nfin=4   $ regeneration gm against output load
Nrgnp   decn       decp       VSS        VSS   nmos_lvt  l=20n nfin=2   $ half the PMOS fins for equal pull
Nrgnn   decp       decn       VSS        VSS   nmos_lvt  l=20n nfin=2   $ half the PMOS fins for equal pull

* precharge low
Nrsp    drainp     ckb        VSS        VSS   nmos_lvt  l=20n nfin=1   $ clears 1 fF well inside half a period
Nrsn    drainn     ckb        VSS        VSS   nmos_lvt  l=20n nfin=1   $ clears 1 fF well inside half a period
Nrsdp   decp       ckb        VSS        VSS   nmos_lvt  l=20n nfin=1   $ clears output and latch gates
Nrsdn   decn       ckb        VSS        VSS   nmos_lvt  l=20n nfin=1   $ clears output and latch gates

* ===========================================================================
* Offset trim
* ===========================================================================
* An auxiliary pair beside the input pair takes its gates from two static 5-bit R-2R ladders, so no
* node of the trim is clocked and a wire load only adds to a filter. Code c sets the gate difference
* to (2c - 32)/32 of the ladder span, so code 16 is balanced and a low code raises the trip point.
Ntrp    drainp     trimp      tail       VDD   pmos_slvt l=20n nfin=7   $ 0.7 of the pair's gm, about +-55 mV in the lane
Ntrn    drainn     trimn      tail       VDD   pmos_slvt l=20n nfin=7   $ matches Ntrp

* select drivers, one polarity for each ladder
Ninv4n  trim4b     T4         VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv4p  trim4b     T4         VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf4n  trim4      trim4b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf4p  trim4      trim4b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv3n  trim3b     T3         VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv3p  trim3b     T3         VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf3n  trim3      trim3b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf3p  trim3      trim3b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv2n  trim2b     T2         VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv2p  trim2b     T2         VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf2n  trim2      trim2b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf2p  trim2      trim2b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv1n  trim1b     T1         VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv1p  trim1b     T1         VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf1n  trim1      trim1b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf1p  trim1      trim1b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv0n  trim0b     T0         VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Ninv0p  trim0b     T0         VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf0n  trim0      trim0b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ drives a 200k leg
Nbuf0p  trim0      trim0b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ drives a 200k leg

* INP ladder, VDD*c/32
* Leg resistance is about a thousand times a driver's, so the drivers' spread stays below a tenth of an LSB.
Rlp4    trim4      ladp4      {200k*rfac}
Rsp4    ladp4      ladp3      {100k*rfac}
Rlp3    trim3      ladp3      {200k*rfac}
Rsp3    ladp3      ladp2      {100k*rfac}
Rlp2    trim2      ladp2      {200k*rfac}
Rsp2    ladp2      ladp1      {100k*rfac}
Rlp1    trim1      ladp1      {200k*rfac}
Rsp1    ladp1      ladp0      {100k*rfac}
Rlp0    trim0      ladp0      {200k*rfac}
Rtp     ladp0      VSS        {200k*rfac}                            $ ends at VSS, c/32

* INN ladder, VDD*(32 - c)/32 from the inverted bits
Rln4    trim4b     ladn4      {200k*rfac}
Rsn4    ladn4      ladn3      {100k*rfac}
Rln3    trim3b     ladn3      {200k*rfac}
Rsn3    ladn3      ladn2      {100k*rfac}
Rln2    trim2b     ladn2      {200k*rfac}
Rsn2    ladn2      ladn1      {100k*rfac}
Rln1    trim1b     ladn1      {200k*rfac}
Rsn1    ladn1      ladn0      {100k*rfac}
Rln0    trim0b     ladn0      {200k*rfac}
Rtn     ladn0      VDD        {200k*rfac}                            $ ends at VDD, one LSB up

* input common mode
* Light enough to leave the limiter's gain within 0.2 %.
Rcmp    INP        trimcm     {100k*rfac}
Rcmn    INN        trimcm     {100k*rfac}
Ccm     trimcm     VSS        {20f*cfac}                             $ quiets the common mode during data

* gate networks
* Each gate averages its ladder (0.13), the input common mode (0.81) and VSS (0.06). The VSS share
* brings the ladder's VDD/2 midpoint down to the limiter's 0.24 V common mode, so little current
* flows into trimcm. The gate difference spans +-91 mV, and 20k on about 2.8 fF settles a code change
* to 0.1 % within 0.4 ns.
Rkp     ladp4      trimp      {53.8k*rfac}                           $ with the ladder's 100k, 0.13 of the gate
Rcp     trimcm     trimp      {24.7k*rfac}
Rgp     trimp      VSS        {336k*rfac}
Ctp     trimp      VSS        {2f*cfac}                              $ tail kick a few mV, gone by the next edge
Rkn     ladn4      trimn      {53.8k*rfac}                           $ matches Rkp
Rcn     trimcm     trimn      {24.7k*rfac}
Rgn     trimn      VSS        {336k*rfac}
Ctn     trimn      VSS        {2f*cfac}                              $ matches Ctp

* ===========================================================================
* Output SR latch
* ===========================================================================
* Inverters isolate the decision nodes from the latch, whose gate load depends on the stored state
* and would otherwise add hysteresis to the decision.
Nbfpn   setb       decp       VSS        VSS   nmos_lvt  l=20n nfin=1   $ light load on decision node
Nbfpp   setb       decp       VDD        VDD   pmos_lvt  l=20n nfin=2   $ light load on decision node
Nbfnn   clearb     decn       VSS        VSS   nmos_lvt  l=20n nfin=1   $ light load on decision node
Nbfnp   clearb     decn       VDD        VDD   pmos_lvt  l=20n nfin=2   $ light load on decision node

* NAND pair holds Q and QB through the precharge half period
Nqp1    Q          setb       VDD        VDD   pmos_lvt  l=20n nfin=3   $ drives a few fF in 15 ps
Nqp2    Q          QB         VDD        VDD   pmos_lvt  l=20n nfin=2   $ holds Q high
Nqn1    Q          setb       qstack     VSS   nmos_lvt  l=20n nfin=2   $ series pair drives a few fF
Nqn2    qstack     QB         VSS        VSS   nmos_lvt  l=20n nfin=2   $ series pair drives a few fF
Nqbp1   QB         clearb     VDD        VDD   pmos_lvt  l=20n nfin=3   $ mirror of the Q gate
Nqbp2   QB         Q          VDD        VDD   pmos_lvt  l=20n nfin=2   $ mirror of the Q gate
Nqbn1   QB         clearb     qbstack    VSS   nmos_lvt  l=20n nfin=2   $ mirror of the Q gate
Nqbn2   qbstack    Q          VSS        VSS   nmos_lvt  l=20n nfin=2   $ mirror of the Q gate
.ends slicer
