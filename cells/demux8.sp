* ---------------------------------------------------------------------------
* demux8.sp  1:8 CMOS deserializer with word output register
* ---------------------------------------------------------------------------

* ===========================================================================
* dynamic C2MOS flip-flop
* ===========================================================================
* Captures D on CKT falling. Neither node has a keeper because both are
* rewritten every clock period.
.subckt demux8_stage D Q CKT CKC VDD VSS

* master
Nm_p1  mp   D    VDD  VDD  pmos_lvt l=20n nfin=2  $ light load on the driving node
Nm_p2  m    CKC  mp   VDD  pmos_lvt l=20n nfin=2  $ writes master in 15 ps
Nm_n2  m    CKT  mn   VSS  nmos_lvt l=20n nfin=2  $ writes master in 15 ps
Nm_n1  mn   D    VSS  VSS  nmos_lvt l=20n nfin=2  $ light load on the driving node

* slave
Ns_p1  sp   m    VDD  VDD  pmos_lvt l=20n nfin=2  $ drives two stage inputs
Ns_p2  Q    CKT  sp   VDD  pmos_lvt l=20n nfin=2  $ drives two stage inputs
Ns_n2  Q    CKC  sn   VSS  nmos_lvt l=20n nfin=2  $ drives two stage inputs
Ns_n1  sn   m    VSS  VSS  nmos_lvt l=20n nfin=2  $ drives two stage inputs

.ends demux8_stage

* ===========================================================================
* static output latch
* ===========================================================================
.subckt demux8_hold D Q EN ENB VDD VSS

* input, open with EN high
Ni_p1  ip   D    VDD  VDD  pmos_lvt l=20n nfin=2  $ writes inside the load pulse
Ni_p2  n    ENB  ip   VDD  pmos_lvt l=20n nfin=2  $ writes inside the load pulse
Ni_n2  n    EN   in   VSS  nmos_lvt l=20n nfin=2  $ writes inside the load pulse
Ni_n1  in   D    VSS  VSS  nmos_lvt l=20n nfin=2  $ writes inside the load pulse

* output and keeper
Nq_p   Q    n    VDD  VDD  pmos_lvt l=20n nfin=3  $ output edge near 10 ps into 1 fF
Nq_n   Q    n    VSS  VSS  nmos_lvt l=20n nfin=3  $ output edge near 10 ps into 1 fF
Nk_p1  kp   Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ holds the word for 1.6 ns
Nk_p2  n    EN   kp   VDD  pmos_lvt l=20n nfin=1  $ keeper closed with EN low
Nk_n2  n    ENB  kn   VSS  nmos_lvt l=20n nfin=1  $ keeper closed with EN low
Nk_n1  kn   Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ holds the word for 1.6 ns

.ends demux8_hold

* ===========================================================================
* deserializer
* ===========================================================================
.subckt demux8 D CK LDCK Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* clock phases
Nck_p  ckb  CK   VDD  VDD  pmos_lvt l=20n nfin=4  $ CK pin load, as slicer fanout allows
Nck_n  ckb  CK   VSS  VSS  nmos_lvt l=20n nfin=4  $ CK pin load, as slicer fanout allows
Nckd_p ckd  ckb  VDD  VDD  pmos_lvt l=20n nfin=4  $ nine flop clocks
Nckd_n ckd  ckb  VSS  VSS  nmos_lvt l=20n nfin=4  $ nine flop clocks

* shift register, clocked on CK falling
Xs0  D   s0  ckd  ckb  VDD VSS  demux8_stage
Xs1  s0  s1  ckd  ckb  VDD VSS  demux8_stage
Xs2  s1  s2  ckd  ckb  VDD VSS  demux8_stage
Xs3  s2  s3  ckd  ckb  VDD VSS  demux8_stage
Xs4  s3  s4  ckd  ckb  VDD VSS  demux8_stage
Xs5  s4  s5  ckd  ckb  VDD VSS  demux8_stage
Xs6  s5  s6  ckd  ckb  VDD VSS  demux8_stage
Xs7  s6  s7  ckd  ckb  VDD VSS  demux8_stage

* LDCK retimed on CK rising
* Sampling LDCK on the rising edge places the load strobe half a period away
* from every shift, whichever clock phase this instance runs on.
Xsync  LDCK  strobe  ckb  ckd  VDD VSS  demux8_stage

* load pulse
* The output latches open for about 40 ps after the strobe rises and close
* well before the next shift on CK falling. Cdl sets the width.
Ndl0_p dl0  strobe VDD  VDD  pmos_lvt l=20n nfin=1  $ light load on the strobe
Ndl0_n dl0  strobe VSS  VSS  nmos_lvt l=20n nfin=1  $ light load on the strobe
Ndl1_p dl1  dl0  VDD  VDD  pmos_lvt l=20n nfin=1  $ slow ramp into Cdl
Ndl1_n dl1  dl0  VSS  VSS  nmos_lvt l=20n nfin=1  $ slow ramp into Cdl
Cdl    dl1  VSS  {2.5f*cfac}                       $ 40 ps pulse at tt
Ndl2_p dl2  dl1  VDD  VDD  pmos_lvt l=20n nfin=1  $ squares up the ramp
Ndl2_n dl2  dl1  VSS  VSS  nmos_lvt l=20n nfin=1  $ squares up the ramp
Ndl3_p dl3  dl2  VDD  VDD  pmos_lvt l=20n nfin=1  $ squares up the ramp
Ndl3_n dl3  dl2  VSS  VSS  nmos_lvt l=20n nfin=1  $ squares up the ramp
Nld_p1 ldp  dl0  VDD  VDD  pmos_lvt l=20n nfin=4  $ series pair, eight latch clocks
Nld_p2 load dl3  ldp  VDD  pmos_lvt l=20n nfin=4  $ series pair, eight latch clocks
Nld_n1 load dl0  VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nld_n2 load dl3  VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nlb_p  loadb load VDD VDD  pmos_lvt l=20n nfin=3  $ eight latch clocks
Nlb_n  loadb load VSS VSS  nmos_lvt l=20n nfin=3  $ eight latch clocks

* output register, oldest bit to Q0
Xo0  s7  Q0  load  loadb  VDD VSS  demux8_hold
Xo1  s6  Q1  load  loadb  VDD VSS  demux8_hold
Xo2  s5  Q2  load  loadb  VDD VSS  demux8_hold
Xo3  s4  Q3  load  loadb  VDD VSS  demux8_hold
Xo4  s3  Q4  load  loadb  VDD VSS  demux8_hold
Xo5  s2  Q5  load  loadb  VDD VSS  demux8_hold
Xo6  s1  Q6  load  loadb  VDD VSS  demux8_hold
Xo7  s0  Q7  load  loadb  VDD VSS  demux8_hold

.ends demux8
