* ---------------------------------------------------------------------------
* clkdiv.sp  divide-by-8 word clock and detector window decode
* ---------------------------------------------------------------------------

* ===========================================================================
* gates
* ===========================================================================
* clocked inverter, open with CKT high
.subckt clkdiv_cinv A Y CKT CKC VDD VSS
Np1    p1   A    VDD  VDD  pmos_lvt l=20n nfin=2  $ rewritten every half period
Np2    Y    CKC  p1   VDD  pmos_lvt l=20n nfin=2  $ rewritten every half period
Nn2    Y    CKT  n1   VSS  nmos_lvt l=20n nfin=2  $ rewritten every half period
Nn1    n1   A    VSS  VSS  nmos_lvt l=20n nfin=2  $ rewritten every half period
.ends clkdiv_cinv

* Y = not((A1 and A2 and A3) or B)
.subckt clkdiv_aoi31 A1 A2 A3 B Y VDD VSS
Np1    p1   A1   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B
Np2    p1   A2   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B
Np3    p1   A3   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B
Np4    Y    B    p1   VDD  pmos_lvt l=20n nfin=3  $ series with A group
Nn1    n1   A1   VSS  VSS  nmos_lvt l=20n nfin=3  $ three in series
Nn2    n2   A2   n1   VSS  nmos_lvt l=20n nfin=3  $ three in series
Nn3    Y    A3   n2   VSS  nmos_lvt l=20n nfin=3  $ three in series
Nn4    Y    B    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
.ends clkdiv_aoi31

.subckt clkdiv_nor3 A B C Y VDD VSS
Np1    p1   A    VDD  VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Np2    p2   B    p1   VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Np3    Y    C    p2   VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Nn1    Y    A    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nn2    Y    B    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nn3    Y    C    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
.ends clkdiv_nor3

* static master-slave flop on CKT falling, cleared while PORN is low
* The master output is a NAND with PORN so that a cleared flop stays clear
* until the first sampling edge, which comes a word after POR falls.
.subckt clkdiv_reqff D Q CKT CKC PORN VDD VSS

* master, open with CKT high
Nm_tn   xm   CKT  D    VSS  nmos_lvt l=20n nfin=1  $ request pin load
Nm_tp   xm   CKC  D    VDD  pmos_lvt l=20n nfin=1  $ request pin load
Nm_p1   ym   xm   VDD  VDD  pmos_lvt l=20n nfin=1  $ slave and keeper
Nm_p2   ym   PORN VDD  VDD  pmos_lvt l=20n nfin=1  $ clears the flop
Nm_n1   ym   xm   mn   VSS  nmos_lvt l=20n nfin=2  $ series pair
Nm_n2   mn   PORN VSS  VSS  nmos_lvt l=20n nfin=2  $ series pair
Nmk_p1  mkp  ym   VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_p2  xm   CKT  mkp  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_n2  xm   CKC  mkn  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nmk_n1  mkn  ym   VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open

* slave, open with CKT low
Ns_tn   xs   CKC  ym   VSS  nmos_lvt l=20n nfin=1  $ one output gate
Ns_tp   xs   CKT  ym   VDD  pmos_lvt l=20n nfin=1  $ one output gate
Ns_p    Q    xs   VDD  VDD  pmos_lvt l=20n nfin=2  $ window or hold gate
Ns_n    Q    xs   VSS  VSS  nmos_lvt l=20n nfin=2  $ window or hold gate
Nsk_p1  skp  Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_p2  xs   CKC  skp  VDD  pmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_n2  xs   CKT  skn  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
Nsk_n1  skn  Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ keeper, off while open
.ends clkdiv_reqff

* ===========================================================================
* divider
* ===========================================================================
* The counter and window flops are dynamic C2MOS pairs without keepers, which
* is safe because the divider clock never stops and every node is rewritten
* each 100 ps. Each master is a clocked gate that forms the inverted next
* state, and porn low forces that state to zero.
.subckt clkdiv CK POR PDRSTREQ PDHOLDREQ SLIP WCLK LDCK PDRST PDHOLD VDD VSS

* clock phases
Nck1_p  ckb    CK    VDD  VDD  pmos_lvt l=20n nfin=2 $ light load on the CK pin
Nck1_n  ckb    CK    VSS  VSS  nmos_lvt l=20n nfin=2 $ light load on the CK pin
Nck2_p  clk    ckb   VDD  VDD  pmos_lvt l=20n nfin=4 $ seven flops and clkb
Nck2_n  clk    ckb   VSS  VSS  nmos_lvt l=20n nfin=4 $ seven flops and clkb
Nck3_p  clkb   clk   VDD  VDD  pmos_lvt l=20n nfin=4 $ seven flops
Nck3_n  clkb   clk   VSS  VSS  nmos_lvt l=20n nfin=4 $ seven flops

* reset retiming
Xpm     POR    mpor  clkb clk  VDD VSS  clkdiv_cinv
Xps     mpor   porq  clk  clkb VDD VSS  clkdiv_cinv
Npn_p   porn   porq  VDD  VDD  pmos_lvt l=20n nfin=3 $ six master gates
Npn_n   porn   porq  VSS  VSS  nmos_lvt l=20n nfin=3 $ six master gates

* counter bit 0, next = porn and (j3n or swallow)
* Swallow only ever comes in state 1111, where holding j0 high holds the
* whole Johnson state for one extra clock.
Nm0_c1  m0     clk   m0p1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nm0_r1  m0p1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nm0_j1  m0p1   j3n   m0p2 VDD  pmos_lvt l=20n nfin=2 $ series pair
Nm0_s1  m0p2   swallow VDD VDD pmos_lvt l=20n nfin=2 $ series pair
Nm0_c0  m0     clkb  m0n1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nm0_r0  m0n1   porn  m0n2 VSS  nmos_lvt l=20n nfin=2 $ reset in series
Nm0_j0  m0n2   j3n   VSS  VSS  nmos_lvt l=20n nfin=2 $ parallel pair
Nm0_s0  m0n2   swallow VSS VSS nmos_lvt l=20n nfin=2 $ parallel pair
Xs0     m0     j0    clk  clkb VDD VSS  clkdiv_cinv

* counter bit 1, next = porn and j0 and (j2 or j3n)
* The j2/j3n term steers any illegal Johnson state back into the count
* sequence within eight clocks.
Nm1_c1  m1     clk   m1p1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nm1_r1  m1p1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nm1_a1  m1p1   j0    VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nm1_b1  m1p1   j2    m1p2 VDD  pmos_lvt l=20n nfin=2 $ series pair
Nm1_d1  m1p2   j3n   VDD  VDD  pmos_lvt l=20n nfin=2 $ series pair
Nm1_c0  m1     clkb  m1n1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nm1_r0  m1n1   porn  m1n2 VSS  nmos_lvt l=20n nfin=2 $ four deep, a full period to settle
Nm1_a0  m1n2   j0    m1n3 VSS  nmos_lvt l=20n nfin=2 $ four deep, a full period to settle
Nm1_b0  m1n3   j2    VSS  VSS  nmos_lvt l=20n nfin=2 $ parallel pair
Nm1_d0  m1n3   j3n   VSS  VSS  nmos_lvt l=20n nfin=2 $ parallel pair
Xs1     m1     j1    clk  clkb VDD VSS  clkdiv_cinv

* counter bits 2 and 3, shifted
Nm2_c1  m2     clk   m2p1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nm2_r1  m2p1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nm2_a1  m2p1   j1    VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nm2_c0  m2     clkb  m2n1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nm2_r0  m2n1   porn  m2n2 VSS  nmos_lvt l=20n nfin=2 $ reset in series
Nm2_a0  m2n2   j1    VSS  VSS  nmos_lvt l=20n nfin=2 $ reset in series
Xs2     m2     j2    clk  clkb VDD VSS  clkdiv_cinv

Nm3_c1  m3     clk   m3p1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nm3_r1  m3p1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nm3_a1  m3p1   j2    VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nm3_c0  m3     clkb  m3n1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nm3_r0  m3n1   porn  m3n2 VSS  nmos_lvt l=20n nfin=2 $ reset in series
Nm3_a0  m3n2   j2    VSS  VSS  nmos_lvt l=20n nfin=2 $ reset in series
Xs3     m3     j3    clk  clkb VDD VSS  clkdiv_cinv
Nj3_p   j3n    j3    VDD  VDD  pmos_lvt l=20n nfin=3 $ five gates and WCLK driver
Nj3_n   j3n    j3    VSS  VSS  nmos_lvt l=20n nfin=3 $ five gates and WCLK driver
Nj0_p   j0n    j0    VDD  VDD  pmos_lvt l=20n nfin=2 $ one gate
Nj0_n   j0n    j0    VSS  VSS  nmos_lvt l=20n nfin=2 $ one gate

* slip request, sampled in phase 3
Nmw_c1  mw     clk   mwp1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nmw_r1  mwp1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nmw_a1  mwp1   SLIP  VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nmw_b1  mwp1   j2    VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nmw_d1  mwp1   j3n   VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nmw_c0  mw     clkb  mwn1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nmw_r0  mwn1   porn  mwn2 VSS  nmos_lvt l=20n nfin=2 $ five deep, a full period to settle
Nmw_a0  mwn2   SLIP  mwn3 VSS  nmos_lvt l=20n nfin=2 $ five deep, a full period to settle
Nmw_b0  mwn3   j2    mwn4 VSS  nmos_lvt l=20n nfin=2 $ five deep, a full period to settle
Nmw_d0  mwn4   j3n   VSS  VSS  nmos_lvt l=20n nfin=2 $ five deep, a full period to settle
Xsw     mw     swallow clk clkb VDD VSS  clkdiv_cinv

* request registers, sampled at the end of phase 6
* j2 falls once a word, at the start of phase 7, so a request raised at a WCLK
* edge has until 1.4 ns after that edge to settle and is kept for the whole
* next word. Both registers are static because they hold for a word.
Nj2a_p  j2n    j2    VDD  VDD  pmos_lvt l=20n nfin=1 $ light load on the LDCK path
Nj2a_n  j2n    j2    VSS  VSS  nmos_lvt l=20n nfin=1 $ light load on the LDCK path
Nj2b_p  j2t    j2n   VDD  VDD  pmos_lvt l=20n nfin=2 $ two request flops
Nj2b_n  j2t    j2n   VSS  VSS  nmos_lvt l=20n nfin=2 $ two request flops
Xrq     PDRSTREQ  rstq   j2t  j2n  porn VDD VSS  clkdiv_reqff
Xhq     PDHOLDREQ holdq  j2t  j2n  porn VDD VSS  clkdiv_reqff

* reset window, phases 1 to 6 of the word after the request
Nmr_c1  mr     clk   mrp1 VDD  pmos_lvt l=20n nfin=2 $ master clock, CK low
Nmr_r1  mrp1   porn  VDD  VDD  pmos_lvt l=20n nfin=2 $ reset pull-up
Nmr_a1  mrp1   rstq  VDD  VDD  pmos_lvt l=20n nfin=2 $ single pull-up
Nmr_b1  mrp1   j3n   mrp2 VDD  pmos_lvt l=20n nfin=2 $ series pair
Nmr_d1  mrp2   j1    VDD  VDD  pmos_lvt l=20n nfin=2 $ series pair
Nmr_c0  mr     clkb  mrn1 VSS  nmos_lvt l=20n nfin=2 $ master clock, CK low
Nmr_r0  mrn1   porn  mrn2 VSS  nmos_lvt l=20n nfin=2 $ four deep, a full period to settle
Nmr_a0  mrn2   rstq  mrn3 VSS  nmos_lvt l=20n nfin=2 $ four deep, a full period to settle
Nmr_b0  mrn3   j3n   VSS  VSS  nmos_lvt l=20n nfin=2 $ parallel pair
Nmr_d0  mrn3   j1    VSS  VSS  nmos_lvt l=20n nfin=2 $ parallel pair
Xsr     mr     rst   clk  clkb VDD VSS  clkdiv_cinv

* hold latch, set in phase 0 of the word after the request, cleared by the
* reset window
Xhl1   holdq j0n j3n hold holdb VDD VSS  clkdiv_aoi31
Xhl2   rst porq holdb  hold           VDD VSS  clkdiv_nor3

* output drivers
Nwc1_p1 wc1p   j3n   VDD  VDD  pmos_lvt l=20n nfin=1 $ stacked predriver, WCLK at CK + 45 ps
Nwc1_p2 wclkb  j3n   wc1p VDD  pmos_lvt l=20n nfin=1 $ stacked predriver, WCLK at CK + 45 ps
Nwc1_n2 wclkb  j3n   wc1n VSS  nmos_lvt l=20n nfin=1 $ stacked predriver, WCLK at CK + 45 ps
Nwc1_n1 wc1n   j3n   VSS  VSS  nmos_lvt l=20n nfin=1 $ stacked predriver, WCLK at CK + 45 ps
Nwc2_p  WCLK   wclkb VDD  VDD  pmos_lvt l=20n nfin=6 $ word logic clock load
Nwc2_n  WCLK   wclkb VSS  VSS  nmos_lvt l=20n nfin=6 $ word logic clock load
* LDCK is j2 through two plain inverters. Each demux samples it on its own CK
* falling edge, 100 ps (even) and 200 ps (odd) after CKD rises, so LDCK must
* change inside that first 100 ps at every corner. A slower stacked chain put
* it 115 ps after CKD at ss with doubled wire loads, on the even edge.
Nld3_p  ldckb  j2    VDD  VDD  pmos_lvt l=20n nfin=2 $ predriver
Nld3_n  ldckb  j2    VSS  VSS  nmos_lvt l=20n nfin=2 $ predriver
Nld4_p  LDCK   ldckb VDD  VDD  pmos_lvt l=20n nfin=4 $ two demux inputs and wire
Nld4_n  LDCK   ldckb VSS  VSS  nmos_lvt l=20n nfin=4 $ two demux inputs and wire
Npr1_p1 pr1p   rst   VDD  VDD  pmos_lvt l=20n nfin=2 $ stacked predriver, sets PDRST delay
Npr1_p2 rstd   rst   pr1p VDD  pmos_lvt l=20n nfin=2 $ stacked predriver, sets PDRST delay
Npr1_n2 rstd   rst   pr1n VSS  nmos_lvt l=20n nfin=2 $ stacked predriver, sets PDRST delay
Npr1_n1 pr1n   rst   VSS  VSS  nmos_lvt l=20n nfin=2 $ stacked predriver, sets PDRST delay
Npr2_p  PDRST  rstd  VDD  VDD  pmos_lvt l=20n nfin=4 $ two detector switch gates
Npr2_n  PDRST  rstd  VSS  VSS  nmos_lvt l=20n nfin=4 $ two detector switch gates
Nph1_p  holdd  hold  VDD  VDD  pmos_lvt l=20n nfin=2 $ predriver
Nph1_n  holdd  hold  VSS  VSS  nmos_lvt l=20n nfin=2 $ predriver
Nph2_p  PDHOLD holdd VDD  VDD  pmos_lvt l=20n nfin=4 $ two detector switch gates
Nph2_n  PDHOLD holdd VSS  VSS  nmos_lvt l=20n nfin=4 $ two detector switch gates

.ends clkdiv
