* ---------------------------------------------------------------------------
* clkbuf.sp  gated clock buffer for slicers, demuxes and divider
* ---------------------------------------------------------------------------
.subckt clkbuf CKP CKN IDLE CKE CKO CKD VDD VSS

* ===========================================================================
* Input inverters
* ===========================================================================
Nipn    ckpb       CKP        VSS        VSS   nmos_lvt  l=20n nfin=2   $ small load on the 50 ohm source
Nipp    ckpb       CKP        VDD        VDD   pmos_lvt  l=20n nfin=2   $ small load on the 50 ohm source
Ninn    cknb       CKN        VSS        VSS   nmos_lvt  l=20n nfin=2   $ small load on the 50 ohm source
Ninp    cknb       CKN        VDD        VDD   pmos_lvt  l=20n nfin=2   $ small load on the 50 ohm source

* Weak back-to-back inverters pull the two phases to cross at mid-rail, which trims both the
* duty error and the even to odd skew. They sit ahead of the gating, where both phases always run.
Nxpn    cknb       ckpb       VSS        VSS   nmos_lvt  l=20n nfin=1   $ half the input drive
Nxpp    cknb       ckpb       VDD        VDD   pmos_lvt  l=20n nfin=1   $ half the input drive
Nxnn    ckpb       cknb       VSS        VSS   nmos_lvt  l=20n nfin=1   $ half the input drive
Nxnp    ckpb       cknb       VDD        VDD   pmos_lvt  l=20n nfin=1   $ half the input drive

* ===========================================================================
* Idle gating
* ===========================================================================
* even phase
Negp1   evenstack  IDLE       VDD        VDD   pmos_lvt  l=20n nfin=4   $ series pair matches one NMOS
Negp2   evengate   ckpb       evenstack  VDD   pmos_lvt  l=20n nfin=4   $ series pair matches one NMOS
Negn1   evengate   ckpb       VSS        VSS   nmos_lvt  l=20n nfin=2   $ clock edge
Negn2   evengate   IDLE       VSS        VSS   nmos_lvt  l=20n nfin=2   $ holds low in idle

* odd phase
Nogp1   oddstack   IDLE       VDD        VDD   pmos_lvt  l=20n nfin=4   $ series pair matches one NMOS
Nogp2   oddgate    cknb       oddstack   VDD   pmos_lvt  l=20n nfin=4   $ series pair matches one NMOS
Nogn1   oddgate    cknb       VSS        VSS   nmos_lvt  l=20n nfin=2   $ clock edge
Nogn2   oddgate    IDLE       VSS        VSS   nmos_lvt  l=20n nfin=2   $ holds low in idle

* divider phase, a NOR with its idle input grounded to keep the even delay
Ndgp1   divstack   VSS        VDD        VDD   pmos_lvt  l=20n nfin=4   $ copy of the even gate
Ndgp2   divgate    ckpb       divstack   VDD   pmos_lvt  l=20n nfin=4   $ copy of the even gate
Ndgn1   divgate    ckpb       VSS        VSS   nmos_lvt  l=20n nfin=2   $ copy of the even gate
Ndgn2   divgate    VSS        VSS        VSS   nmos_lvt  l=20n nfin=2   $ copy of the even gate

* A spare copy of the divider gate loads the odd phase equally. Without it the even outputs
* trail the odd ones by about 1 ps.
Nsgp1   sparestack VSS        VDD        VDD   pmos_lvt  l=20n nfin=4   $ copy of the divider gate
Nsgp2   sparegate  cknb       sparestack VDD   pmos_lvt  l=20n nfin=4   $ copy of the divider gate
Nsgn1   sparegate  cknb       VSS        VSS   nmos_lvt  l=20n nfin=2   $ copy of the divider gate
Nsgn2   sparegate  VSS        VSS        VSS   nmos_lvt  l=20n nfin=2   $ copy of the divider gate

* ===========================================================================
* Output drivers
* ===========================================================================
Nebn    evenbuf    evengate   VSS        VSS   nmos_lvt  l=20n nfin=2   $ fan-out of four
Nebp    evenbuf    evengate   VDD        VDD   pmos_lvt  l=20n nfin=2   $ fan-out of four
Neon    CKE        evenbuf    VSS        VSS   nmos_lvt  l=20n nfin=6   $ 8 fF in about 10 ps
Neop    CKE        evenbuf    VDD        VDD   pmos_lvt  l=20n nfin=6   $ 8 fF in about 10 ps

Nobn    oddbuf     oddgate    VSS        VSS   nmos_lvt  l=20n nfin=2   $ fan-out of four
Nobp    oddbuf     oddgate    VDD        VDD   pmos_lvt  l=20n nfin=2   $ fan-out of four
Noon    CKO        oddbuf     VSS        VSS   nmos_lvt  l=20n nfin=6   $ 8 fF in about 10 ps
Noop    CKO        oddbuf     VDD        VDD   pmos_lvt  l=20n nfin=6   $ 8 fF in about 10 ps

Ndbn    divbuf     divgate    VSS        VSS   nmos_lvt  l=20n nfin=2   $ fan-out of four
Ndbp    divbuf     divgate    VDD        VDD   pmos_lvt  l=20n nfin=2   $ fan-out of four
Ndon    CKD        divbuf     VSS        VSS   nmos_lvt  l=20n nfin=3   $ 3 fF divider load
Ndop    CKD        divbuf     VDD        VDD   pmos_lvt  l=20n nfin=3   $ 3 fF divider load
.ends clkbuf
