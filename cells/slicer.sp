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
* Each unit is an rvt switch at the tail over an slvt device whose gate sits at VBN, about 90 mV
* above the input common mode, so a unit carries a fixed fraction of a pair fin. The biased device
* also keeps the kick from the integrating node off the weakly driven select lines.
* Code c puts 32 - c units on the INP side and c on the INN side. The total stays at 32 units, so
* the common mode does not move with the code and code 16 is balanced.

* filtered trim bias
Rtrim   VBN        trimbias   {20k*rfac}                             $ isolates the lane bias from kickback
Ctrim   trimbias   VSS        {10f*cfac}                             $ 200 ps filter

* select drivers
* Both polarities are buffered by equal inverters. The switch gates are kicked by the tail at
* every evaluation, and unequal drive on the two sides showed up as a 6 mV offset.
Ninv4n  trim4b     T4         VSS        VSS   nmos_lvt  l=20n nfin=4   $ holds the INN switches on
Ninv4p  trim4b     T4         VDD        VDD   pmos_lvt  l=20n nfin=4   $ static select
Nbuf4n  trim4      trim4b     VSS        VSS   nmos_lvt  l=20n nfin=4   $ holds the INP switches on
Nbuf4p  trim4      trim4b     VDD        VDD   pmos_lvt  l=20n nfin=4   $ static select
Ninv3n  trim3b     T3         VSS        VSS   nmos_lvt  l=20n nfin=2   $ holds the INN switches on
Ninv3p  trim3b     T3         VDD        VDD   pmos_lvt  l=20n nfin=2   $ static select
Nbuf3n  trim3      trim3b     VSS        VSS   nmos_lvt  l=20n nfin=2   $ holds the INP switches on
Nbuf3p  trim3      trim3b     VDD        VDD   pmos_lvt  l=20n nfin=2   $ static select
Ninv2n  trim2b     T2         VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INN switches on
Ninv2p  trim2b     T2         VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select
Nbuf2n  trim2      trim2b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INP switches on
Nbuf2p  trim2      trim2b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select
Ninv1n  trim1b     T1         VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INN switches on
Ninv1p  trim1b     T1         VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select
Nbuf1n  trim1      trim1b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INP switches on
Nbuf1p  trim1      trim1b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select
Ninv0n  trim0b     T0         VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INN switches on
Ninv0p  trim0b     T0         VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select
Nbuf0n  trim0      trim0b     VSS        VSS   nmos_lvt  l=20n nfin=1   $ holds the INP switches on
Nbuf0p  trim0      trim0b     VDD        VDD   pmos_lvt  l=20n nfin=1   $ static select

* INP side, on for zeros
Ntp4a   stackp4    trim4      tail       VDD   pmos_rvt  l=20n nfin=16  $ switch for 16 units
Ntp4b   drainp     trimbias   stackp4    VDD   pmos_slvt l=20n nfin=16  $ 16 units
Ntp3a   stackp3    trim3      tail       VDD   pmos_rvt  l=20n nfin=8   $ switch for 8 units
Ntp3b   drainp     trimbias   stackp3    VDD   pmos_slvt l=20n nfin=8   $ 8 units
Ntp2a   stackp2    trim2      tail       VDD   pmos_rvt  l=20n nfin=4   $ switch for 4 units
Ntp2b   drainp     trimbias   stackp2    VDD   pmos_slvt l=20n nfin=4   $ 4 units
Ntp1a   stackp1    trim1      tail       VDD   pmos_rvt  l=20n nfin=2   $ switch for 2 units
Ntp1b   drainp     trimbias   stackp1    VDD   pmos_slvt l=20n nfin=2   $ 2 units
Ntp0a   stackp0    trim0      tail       VDD   pmos_rvt  l=20n nfin=1   $ switch for 1 unit
Ntp0b   drainp     trimbias   stackp0    VDD   pmos_slvt l=20n nfin=1   $ 1 unit
Ntpfa   stackpf    VSS        tail       VDD   pmos_rvt  l=20n nfin=1   $ fixed unit centres code 16
Ntpfb   drainp     trimbias   stackpf    VDD   pmos_slvt l=20n nfin=1   $ fixed unit centres code 16

* INN side, on for ones
Ntn4a   stackn4    trim4b     tail       VDD   pmos_rvt  l=20n nfin=16  $ switch for 16 units
Ntn4b   drainn     trimbias   stackn4    VDD   pmos_slvt l=20n nfin=16  $ 16 units
Ntn3a   stackn3    trim3b     tail       VDD   pmos_rvt  l=20n nfin=8   $ switch for 8 units
Ntn3b   drainn     trimbias   stackn3    VDD   pmos_slvt l=20n nfin=8   $ 8 units
Ntn2a   stackn2    trim2b     tail       VDD   pmos_rvt  l=20n nfin=4   $ switch for 4 units
Ntn2b   drainn     trimbias   stackn2    VDD   pmos_slvt l=20n nfin=4   $ 4 units
Ntn1a   stackn1    trim1b     tail       VDD   pmos_rvt  l=20n nfin=2   $ switch for 2 units
Ntn1b   drainn     trimbias   stackn1    VDD   pmos_slvt l=20n nfin=2   $ 2 units
Ntn0a   stackn0    trim0b     tail       VDD   pmos_rvt  l=20n nfin=1   $ switch for 1 unit
Ntn0b   drainn     trimbias   stackn0    VDD   pmos_slvt l=20n nfin=1   $ 1 unit
Ntnfa   stacknf    VDD        tail       VDD   pmos_rvt  l=20n nfin=1   $ off, matches the fixed unit load
Ntnfb   drainn     trimbias   stacknf    VDD   pmos_slvt l=20n nfin=1   $ off, matches the fixed unit load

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
