* ---------------------------------------------------------------------------
* demux8.sp  1:8 static capture-latch deserializer
* ---------------------------------------------------------------------------

* ===========================================================================
* latches
* ===========================================================================
* transmission-gate latch, inverting, open with EN high
.subckt demux8_latch D QB EN ENB VDD VSS
Nt_n   x    EN   D    VSS  nmos_lvt l=20n nfin=1  $ one open latch on the input net
Nt_p   x    ENB  D    VDD  pmos_lvt l=20n nfin=1  $ one open latch on the input net
Nq_p   QB   x    VDD  VDD  pmos_lvt l=20n nfin=2  $ next latch, keeper and output load
Nq_n   QB   x    VSS  VSS  nmos_lvt l=20n nfin=2  $ next latch, keeper and output load
Nk_p1  kp   QB   VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_p2  x    EN   kp   VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_n2  x    ENB  kn   VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_n1  kn   QB   VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
.ends demux8_latch

* clocked-inverter latch, non-inverting, open with EN high
.subckt demux8_hold D Q EN ENB VDD VSS
Ni_p1  ip   D    VDD  VDD  pmos_lvt l=20n nfin=1  $ gate load only on the capture latch
Ni_p2  n    ENB  ip   VDD  pmos_lvt l=20n nfin=1  $ writes in well under a period
Ni_n2  n    EN   in   VSS  nmos_lvt l=20n nfin=1  $ writes in well under a period
Ni_n1  in   D    VSS  VSS  nmos_lvt l=20n nfin=1  $ gate load only on the capture latch
Nq_p   Q    n    VDD  VDD  pmos_lvt l=20n nfin=1  $ one output latch
Nq_n   Q    n    VSS  VSS  nmos_lvt l=20n nfin=1  $ one output latch
Nk_p1  kp   Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_p2  n    EN   kp   VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_n2  n    ENB  kn   VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nk_n1  kn   Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
.ends demux8_hold

* ===========================================================================
* phase register
* ===========================================================================
* master-slave flop on CK falling, QN taken from the slave storage node
.subckt demux8_flop D Q QN CKT CKC VDD VSS

* master, open with CK high
Nm_tn  xm   CKT  D    VSS  nmos_lvt l=20n nfin=1  $ LDCK or one flop output
Nm_tp  xm   CKC  D    VDD  pmos_lvt l=20n nfin=1  $ LDCK or one flop output
Nm_p   ym   xm   VDD  VDD  pmos_lvt l=20n nfin=2  $ slave gate and keeper
Nm_n   ym   xm   VSS  VSS  nmos_lvt l=20n nfin=2  $ slave gate and keeper
Nmk_p1 mkp  ym   VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_p2 xm   CKT  mkp  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_n2 xm   CKC  mkn  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_n1 mkn  ym   VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open

* slave, open with CK low
Ns_tn  QN   CKC  ym   VSS  nmos_lvt l=20n nfin=2  $ QN also drives two decode gates
Ns_tp  QN   CKT  ym   VDD  pmos_lvt l=20n nfin=2  $ QN also drives two decode gates
Ns_p   Q    QN   VDD  VDD  pmos_lvt l=20n nfin=2  $ next flop and two decode gates
Ns_n   Q    QN   VSS  VSS  nmos_lvt l=20n nfin=2  $ next flop and two decode gates
Nsk_p1 skp  Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_p2 QN   CKC  skp  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_n2 QN   CKT  skn  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_n1 skn  Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open

.ends demux8_flop

* phase enable, EN = A and B
.subckt demux8_decode A B EN ENB VDD VSS
Na_p   ENB  A    VDD  VDD  pmos_lvt l=20n nfin=1  $ drives the inverter only
Nb_p   ENB  B    VDD  VDD  pmos_lvt l=20n nfin=1  $ drives the inverter only
Nb_n   ENB  B    ns   VSS  nmos_lvt l=20n nfin=2  $ series pair
Na_n   ns   A    VSS  VSS  nmos_lvt l=20n nfin=2  $ series pair
Ne_p   EN   ENB  VDD  VDD  pmos_lvt l=20n nfin=1  $ one capture latch
Ne_n   EN   ENB  VSS  VSS  nmos_lvt l=20n nfin=1  $ one capture latch
.ends demux8_decode

* wide phase enable for the capture latch and its eight or three followers
.subckt demux8_decode_wide A B EN ENB VDD VSS
Na_p   ENB  A    VDD  VDD  pmos_lvt l=20n nfin=2  $ nine latches on ENB
Nb_p   ENB  B    VDD  VDD  pmos_lvt l=20n nfin=2  $ nine latches on ENB
Nb_n   ENB  B    ns   VSS  nmos_lvt l=20n nfin=3  $ series pair
Na_n   ns   A    VSS  VSS  nmos_lvt l=20n nfin=3  $ series pair
Ne_p   EN   ENB  VDD  VDD  pmos_lvt l=20n nfin=3  $ nine latches on EN
Ne_n   EN   ENB  VSS  VSS  nmos_lvt l=20n nfin=3  $ nine latches on EN
.ends demux8_decode_wide

* ===========================================================================
* deserializer
* ===========================================================================
* LDCK is shifted through four flops on CK falling, which gives a Johnson
* sequence of eight states locked to the word clock. Each state opens one
* capture latch for a whole CK period, and that latch closes half a period
* after the slicer's edge, in the middle of its bit.
.subckt demux8 D CK LDCK Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* clock phases
Nck_p  ckb  CK   VDD  VDD  pmos_lvt l=20n nfin=4  $ CK pin load, as slicer fanout allows
Nck_n  ckb  CK   VSS  VSS  nmos_lvt l=20n nfin=4  $ CK pin load, as slicer fanout allows
Nckt_p ckt  ckb  VDD  VDD  pmos_lvt l=20n nfin=3  $ four flop clocks
Nckt_n ckt  ckb  VSS  VSS  nmos_lvt l=20n nfin=3  $ four flop clocks

* word phase, LDCK shifted by one to four periods
Xf0  LDCK  s0  sn0  ckt  ckb  VDD VSS  demux8_flop
Xf1  s0    s1  sn1  ckt  ckb  VDD VSS  demux8_flop
Xf2  s1    s2  sn2  ckt  ckb  VDD VSS  demux8_flop
Xf3  s2    s3  sn3  ckt  ckb  VDD VSS  demux8_flop

* one-hot enables, states 1000 to 0000
* Each Johnson step moves one flop, so every enable is glitch-free.
Xp0  s0   sn1  en0  enb0  VDD VSS  demux8_decode_wide
Xp1  s1   sn2  en1  enb1  VDD VSS  demux8_decode
Xp2  s2   sn3  en2  enb2  VDD VSS  demux8_decode
Xp3  s3   s0   en3  enb3  VDD VSS  demux8_decode
Xp4  sn0  s1   en4  enb4  VDD VSS  demux8_decode_wide
Xp5  sn1  s2   en5  enb5  VDD VSS  demux8_decode
Xp6  sn2  s3   en6  enb6  VDD VSS  demux8_decode
Xp7  sn3  sn0  en7  enb7  VDD VSS  demux8_decode

* capture, bit k of the word in phase k
Xc0  D  c0  en0  enb0  VDD VSS  demux8_latch
Xc1  D  c1  en1  enb1  VDD VSS  demux8_latch
Xc2  D  c2  en2  enb2  VDD VSS  demux8_latch
Xc3  D  c3  en3  enb3  VDD VSS  demux8_latch
Xc4  D  c4  en4  enb4  VDD VSS  demux8_latch
Xc5  D  c5  en5  enb5  VDD VSS  demux8_latch
Xc6  D  c6  en6  enb6  VDD VSS  demux8_latch
Xc7  D  c7  en7  enb7  VDD VSS  demux8_latch

* second rank for the bits captured next to the output phase
* The output latches open in phase 0, when capture latches 7, 0 and 1 are
* closing, open or about to open. Those three are copied in phase 4 so that
* every output input is settled a whole period before phase 0 and held a
* whole period after it.
Xh7  c7  h7  en4  enb4  VDD VSS  demux8_hold
Xh0  c0  h0  en4  enb4  VDD VSS  demux8_hold
Xh1  c1  h1  en4  enb4  VDD VSS  demux8_hold

* output register, open in phase 0, oldest bit to Q0
Xo0  h7  Q0  en0  enb0  VDD VSS  demux8_latch
Xo1  h0  Q1  en0  enb0  VDD VSS  demux8_latch
Xo2  h1  Q2  en0  enb0  VDD VSS  demux8_latch
Xo3  c2  Q3  en0  enb0  VDD VSS  demux8_latch
Xo4  c3  Q4  en0  enb0  VDD VSS  demux8_latch
Xo5  c4  Q5  en0  enb0  VDD VSS  demux8_latch
Xo6  c5  Q6  en0  enb0  VDD VSS  demux8_latch
Xo7  c6  Q7  en0  enb0  VDD VSS  demux8_latch

.ends demux8
