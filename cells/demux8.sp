* ---------------------------------------------------------------------------
* demux8.sp  1:8 CMOS deserializer with word output register
* ---------------------------------------------------------------------------

* ===========================================================================
* static C2MOS flip-flop, rising edge
* ===========================================================================
.subckt demux8_dff D C Q VDD VSS

* local clock phases
Nci_p  cn   C    VDD  VDD  pmos_lvt l=20n nfin=2  $ drives four clocked gates
Nci_n  cn   C    VSS  VSS  nmos_lvt l=20n nfin=2  $ drives four clocked gates
Ncp_p  cp   cn   VDD  VDD  pmos_lvt l=20n nfin=2  $ second phase, same load
Ncp_n  cp   cn   VSS  VSS  nmos_lvt l=20n nfin=2  $ second phase, same load

* master input, open with C low
Nmi_p1 mi1  D    VDD  VDD  pmos_lvt l=20n nfin=2  $ writes master in 15 ps
Nmi_p2 m    cp   mi1  VDD  pmos_lvt l=20n nfin=2  $ stacked with data device
Nmi_n2 m    cn   mi2  VSS  nmos_lvt l=20n nfin=2  $ stacked with data device
Nmi_n1 mi2  D    VSS  VSS  nmos_lvt l=20n nfin=2  $ writes master in 15 ps

* master latch
Nma_p  mb   m    VDD  VDD  pmos_lvt l=20n nfin=2  $ drives slave input and keeper
Nma_n  mb   m    VSS  VSS  nmos_lvt l=20n nfin=2  $ drives slave input and keeper
Nmk_p1 mk1  mb   VDD  VDD  pmos_lvt l=20n nfin=1  $ weak keeper, static hold
Nmk_p2 m    cn   mk1  VDD  pmos_lvt l=20n nfin=1  $ keeper closed with C high
Nmk_n2 m    cp   mk2  VSS  nmos_lvt l=20n nfin=1  $ keeper closed with C high
Nmk_n1 mk2  mb   VSS  VSS  nmos_lvt l=20n nfin=1  $ weak keeper, static hold

* slave input, open with C high
Nsi_p1 si1  mb   VDD  VDD  pmos_lvt l=20n nfin=2  $ writes slave in 15 ps
Nsi_p2 s    cn   si1  VDD  pmos_lvt l=20n nfin=2  $ stacked with data device
Nsi_n2 s    cp   si2  VSS  nmos_lvt l=20n nfin=2  $ stacked with data device
Nsi_n1 si2  mb   VSS  VSS  nmos_lvt l=20n nfin=2  $ writes slave in 15 ps

* slave latch and output
Nq_p   Q    s    VDD  VDD  pmos_lvt l=20n nfin=3  $ output edge near 10 ps into 1 fF
Nq_n   Q    s    VSS  VSS  nmos_lvt l=20n nfin=3  $ output edge near 10 ps into 1 fF
Nsk_p1 sk1  Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ weak keeper, static hold
Nsk_p2 s    cp   sk1  VDD  pmos_lvt l=20n nfin=1  $ keeper closed with C low
Nsk_n2 s    cn   sk2  VSS  nmos_lvt l=20n nfin=1  $ keeper closed with C low
Nsk_n1 sk2  Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ weak keeper, static hold

.ends demux8_dff

* ===========================================================================
* deserializer
* ===========================================================================
.subckt demux8 D CK LDCK Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* clock phases
Nck_p  ckb  CK   VDD  VDD  pmos_lvt l=20n nfin=4  $ fans out to eight shift flops
Nck_n  ckb  CK   VSS  VSS  nmos_lvt l=20n nfin=4  $ fans out to eight shift flops
Nckp_p ckp  ckb  VDD  VDD  pmos_lvt l=20n nfin=2  $ one flop clock only
Nckp_n ckp  ckb  VSS  VSS  nmos_lvt l=20n nfin=2  $ one flop clock only

* shift register, clocked on CK falling
Xs0  D      ckb  s0  VDD VSS  demux8_dff
Xs1  s0     ckb  s1  VDD VSS  demux8_dff
Xs2  s1     ckb  s2  VDD VSS  demux8_dff
Xs3  s2     ckb  s3  VDD VSS  demux8_dff
Xs4  s3     ckb  s4  VDD VSS  demux8_dff
Xs5  s4     ckb  s5  VDD VSS  demux8_dff
Xs6  s5     ckb  s6  VDD VSS  demux8_dff
Xs7  s6     ckb  s7  VDD VSS  demux8_dff

* LDCK retimed on CK rising
* Sampling LDCK on the rising edge places the load strobe half a period away
* from every shift, whichever clock phase this instance runs on.
Xsync LDCK  ckp  strobe VDD VSS  demux8_dff
Nsb_p  strobeb strobe  VDD VDD pmos_lvt l=20n nfin=2  $ predriver for strobe tree
Nsb_n  strobeb strobe  VSS VSS nmos_lvt l=20n nfin=2  $ predriver for strobe tree
Nsd_p  load    strobeb VDD VDD pmos_lvt l=20n nfin=4  $ eight output flop clocks
Nsd_n  load    strobeb VSS VSS nmos_lvt l=20n nfin=4  $ eight output flop clocks

* output register, oldest bit to Q0
Xo0  s7     load Q0  VDD VSS  demux8_dff
Xo1  s6     load Q1  VDD VSS  demux8_dff
Xo2  s5     load Q2  VDD VSS  demux8_dff
Xo3  s4     load Q3  VDD VSS  demux8_dff
Xo4  s3     load Q4  VDD VSS  demux8_dff
Xo5  s2     load Q5  VDD VSS  demux8_dff
Xo6  s1     load Q6  VDD VSS  demux8_dff
Xo7  s0     load Q7  VDD VSS  demux8_dff

.ends demux8
