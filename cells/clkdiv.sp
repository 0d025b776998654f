* ---------------------------------------------------------------------------
* clkdiv.sp  divide-by-8 word clock and detector window decode
* ---------------------------------------------------------------------------

* ===========================================================================
* static C2MOS flip-flop, rising edge, both outputs
* ===========================================================================
.subckt clkdiv_dff D C Q QN VDD VSS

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

* slave latch and outputs
Nq_p   Q    s    VDD  VDD  pmos_lvt l=20n nfin=3  $ fanout of three gates
Nq_n   Q    s    VSS  VSS  nmos_lvt l=20n nfin=3  $ fanout of three gates
Nsk_p1 sk1  Q    VDD  VDD  pmos_lvt l=20n nfin=1  $ weak keeper, static hold
Nsk_p2 s    cp   sk1  VDD  pmos_lvt l=20n nfin=1  $ keeper closed with C low
Nsk_n2 s    cn   sk2  VSS  nmos_lvt l=20n nfin=1  $ keeper closed with C low
Nsk_n1 sk2  Q    VSS  VSS  nmos_lvt l=20n nfin=1  $ weak keeper, static hold
Nqn_p  QN   Q    VDD  VDD  pmos_lvt l=20n nfin=2  $ fanout of two gates
Nqn_n  QN   Q    VSS  VSS  nmos_lvt l=20n nfin=2  $ fanout of two gates

.ends clkdiv_dff

* ===========================================================================
* gates
* ===========================================================================
.subckt clkdiv_nor2 A B Y VDD VSS
Np1    p1   A    VDD  VDD  pmos_lvt l=20n nfin=3  $ two in series, rise near 15 ps
Np2    Y    B    p1   VDD  pmos_lvt l=20n nfin=3  $ two in series, rise near 15 ps
Nn1    Y    A    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nn2    Y    B    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
.ends clkdiv_nor2

.subckt clkdiv_nor3 A B C Y VDD VSS
Np1    p1   A    VDD  VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Np2    p2   B    p1   VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Np3    Y    C    p2   VDD  pmos_lvt l=20n nfin=3  $ three in series, slow path is fine
Nn1    Y    A    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nn2    Y    B    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
Nn3    Y    C    VSS  VSS  nmos_lvt l=20n nfin=2  $ single pull-down path
.ends clkdiv_nor3

.subckt clkdiv_nand3 A B C Y VDD VSS
Np1    Y    A    VDD  VDD  pmos_lvt l=20n nfin=2  $ single pull-up path
Np2    Y    B    VDD  VDD  pmos_lvt l=20n nfin=2  $ single pull-up path
Np3    Y    C    VDD  VDD  pmos_lvt l=20n nfin=2  $ single pull-up path
Nn1    n1   A    VSS  VSS  nmos_lvt l=20n nfin=3  $ three in series
Nn2    n2   B    n1   VSS  nmos_lvt l=20n nfin=3  $ three in series
Nn3    Y    C    n2   VSS  nmos_lvt l=20n nfin=3  $ three in series
.ends clkdiv_nand3

* Y = not((A1 or A2) and B)
.subckt clkdiv_oai21 A1 A2 B Y VDD VSS
Np1    p1   A1   VDD  VDD  pmos_lvt l=20n nfin=3  $ series pair
Np2    Y    A2   p1   VDD  pmos_lvt l=20n nfin=3  $ series pair
Np3    Y    B    VDD  VDD  pmos_lvt l=20n nfin=2  $ single pull-up path
Nn1    n1   A1   VSS  VSS  nmos_lvt l=20n nfin=3  $ series with B
Nn2    n1   A2   VSS  VSS  nmos_lvt l=20n nfin=3  $ series with B
Nn3    Y    B    n1   VSS  nmos_lvt l=20n nfin=3  $ series with A1 or A2
.ends clkdiv_oai21

* Y = not((A1 and A2) or (B1 and B2))
.subckt clkdiv_aoi22 A1 A2 B1 B2 Y VDD VSS
Np1    p1   A1   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B group
Np2    p1   A2   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B group
Np3    Y    B1   p1   VDD  pmos_lvt l=20n nfin=3  $ series with A group
Np4    Y    B2   p1   VDD  pmos_lvt l=20n nfin=3  $ series with A group
Nn1    n1   A1   VSS  VSS  nmos_lvt l=20n nfin=3  $ series pair
Nn2    Y    A2   n1   VSS  nmos_lvt l=20n nfin=3  $ series pair
Nn3    n2   B1   VSS  VSS  nmos_lvt l=20n nfin=3  $ series pair
Nn4    Y    B2   n2   VSS  nmos_lvt l=20n nfin=3  $ series pair
.ends clkdiv_aoi22

* Y = not((A1 and A2 and (A3 or A4)) or (B1 and B2))
* Counter stage 1 only. The extra A3/A4 term steers any illegal Johnson state
* back into the count sequence within eight clocks.
.subckt clkdiv_aoi2211 A1 A2 A3 A4 B1 B2 Y VDD VSS
Np1    p1   A1   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B group
Np2    p1   A2   VDD  VDD  pmos_lvt l=20n nfin=3  $ series with B group
Np3    p3   A3   VDD  VDD  pmos_lvt l=20n nfin=4  $ three deep on this branch
Np4    p1   A4   p3   VDD  pmos_lvt l=20n nfin=4  $ three deep on this branch
Np5    Y    B1   p1   VDD  pmos_lvt l=20n nfin=3  $ series with A group
Np6    Y    B2   p1   VDD  pmos_lvt l=20n nfin=3  $ series with A group
Nn1    n1   A3   VSS  VSS  nmos_lvt l=20n nfin=4  $ three deep on this branch
Nn2    n1   A4   VSS  VSS  nmos_lvt l=20n nfin=4  $ three deep on this branch
Nn3    n2   A2   n1   VSS  nmos_lvt l=20n nfin=4  $ three deep on this branch
Nn4    Y    A1   n2   VSS  nmos_lvt l=20n nfin=4  $ three deep on this branch
Nn5    n4   B1   VSS  VSS  nmos_lvt l=20n nfin=3  $ series pair
Nn6    Y    B2   n4   VSS  nmos_lvt l=20n nfin=3  $ series pair
.ends clkdiv_aoi2211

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

* ===========================================================================
* divider
* ===========================================================================
.subckt clkdiv CK POR PDRSTREQ PDHOLDREQ SLIP WCLK LDCK PDRST PDHOLD VDD VSS

* clock buffer
Nck1_p  ckb    CK    VDD  VDD  pmos_lvt l=20n nfin=2 $ light load on the CK pin
Nck1_n  ckb    CK    VSS  VSS  nmos_lvt l=20n nfin=2 $ light load on the CK pin
Nck2_p  clk    ckb   VDD  VDD  pmos_lvt l=20n nfin=6 $ seven flop clocks
Nck2_n  clk    ckb   VSS  VSS  nmos_lvt l=20n nfin=6 $ seven flop clocks

* reset retiming
Xpor   POR     clk  porq   porqn  VDD VSS  clkdiv_dff

* Johnson counter with hold mux and synchronous reset
Xm0    enable j3n  swallow j0    y0      VDD VSS  clkdiv_aoi22
Xm1    enable j0   j2 j3n  swallow j1  y1  VDD VSS  clkdiv_aoi2211
Xm2    enable j1   swallow j2    y2      VDD VSS  clkdiv_aoi22
Xm3    enable j2   swallow j3    y3      VDD VSS  clkdiv_aoi22
Xr0    y0  porq  dj0  VDD VSS  clkdiv_nor2
Xr1    y1  porq  dj1  VDD VSS  clkdiv_nor2
Xr2    y2  porq  dj2  VDD VSS  clkdiv_nor2
Xr3    y3  porq  dj3  VDD VSS  clkdiv_nor2
Xj0    dj0     clk  j0     j0n    VDD VSS  clkdiv_dff
Xj1    dj1     clk  j1     j1n    VDD VSS  clkdiv_dff
Xj2    dj2     clk  j2     j2n    VDD VSS  clkdiv_dff
Xj3    dj3     clk  j3     j3n    VDD VSS  clkdiv_dff

* slip request, sampled in phase 3
Xsl1   SLIP j2 j3n  slipn    VDD VSS  clkdiv_nand3
Xsl2   slipn porq   dswallow VDD VSS  clkdiv_nor2
Xsw    dswallow clk swallow enable VDD VSS  clkdiv_dff

* reset window, phases 1 to 6
Xrw1   j3n j1 PDRSTREQ  rstn   VDD VSS  clkdiv_oai21
Xrw2   rstn porq        drst   VDD VSS  clkdiv_nor2
Xrst   drst    clk  rst    rstb   VDD VSS  clkdiv_dff

* hold latch, set in phase 0, cleared by the reset window
* The set input is combinational so that PDHOLD rises inside phase 0 even
* though PDHOLDREQ arrives only after the WCLK edge.
Xhl1   PDHOLDREQ j0n j3n hold holdb VDD VSS  clkdiv_aoi31
Xhl2   rst porq holdb  hold           VDD VSS  clkdiv_nor3

* output drivers
Nwc1_p  wclkb  j3n   VDD  VDD  pmos_lvt l=20n nfin=2 $ predriver
Nwc1_n  wclkb  j3n   VSS  VSS  nmos_lvt l=20n nfin=2 $ predriver
Nwc2_p  WCLK   wclkb VDD  VDD  pmos_lvt l=20n nfin=6 $ word logic clock load
Nwc2_n  WCLK   wclkb VSS  VSS  nmos_lvt l=20n nfin=6 $ word logic clock load
* LDCK is delayed by two extra stages to about 50 ps after CK. That centers
* it between the sampling edges of the even (CKE) and odd (CKO) demux.
Nld1_p1 ld1p   j2    VDD  VDD  pmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld1_p2 ldd1   j2    ld1p VDD  pmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld1_n2 ldd1   j2    ld1n VSS  nmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld1_n1 ld1n   j2    VSS  VSS  nmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld2_p1 ld2p   ldd1  VDD  VDD  pmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld2_p2 ldd2   ldd1  ld2p VDD  pmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld2_n2 ldd2   ldd1  ld2n VSS  nmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld2_n1 ld2n   ldd1  VSS  VSS  nmos_lvt l=20n nfin=1 $ stacked pair, slow delay stage
Nld3_p  ldckb  ldd2  VDD  VDD  pmos_lvt l=20n nfin=3 $ predriver, loads the stack
Nld3_n  ldckb  ldd2  VSS  VSS  nmos_lvt l=20n nfin=3 $ predriver, loads the stack
Nld4_p  LDCK   ldckb VDD  VDD  pmos_lvt l=20n nfin=4 $ two demux inputs and wire
Nld4_n  LDCK   ldckb VSS  VSS  nmos_lvt l=20n nfin=4 $ two demux inputs and wire
Npr1_p  rstd   rst   VDD  VDD  pmos_lvt l=20n nfin=2 $ predriver
Npr1_n  rstd   rst   VSS  VSS  nmos_lvt l=20n nfin=2 $ predriver
Npr2_p  PDRST  rstd  VDD  VDD  pmos_lvt l=20n nfin=4 $ two detector switch gates
Npr2_n  PDRST  rstd  VSS  VSS  nmos_lvt l=20n nfin=4 $ two detector switch gates
Nph1_p  holdd  hold  VDD  VDD  pmos_lvt l=20n nfin=2 $ predriver
Nph1_n  holdd  hold  VSS  VSS  nmos_lvt l=20n nfin=2 $ predriver
Nph2_p  PDHOLD holdd VDD  VDD  pmos_lvt l=20n nfin=4 $ two detector switch gates
Nph2_n  PDHOLD holdd VSS  VSS  nmos_lvt l=20n nfin=4 $ two detector switch gates

.ends clkdiv
