* clkdiv block testbench
* ---------------------------------------------------------------------------
* clkdiv_tb.sp  block testbench for the divide-by-8 clock divider
* ---------------------------------------------------------------------------
.param vdd=0.7 rfac=1 cfac=1
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/clkdiv.sp
.include ../../cells/demux8.sp
.temp 25

* ---- supplies --------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vdut   vdd_dut 0  {vdd}

* ---- 5 GHz clock through an inverter pair ----------------------------------
Vck    ck_src  0  pulse(0 {vdd} 100p 20p 20p 80p 200p)
Nc1_p  ck_mid  ck_src vdd vdd pmos_lvt l=20n nfin=4  $ bench clock buffer
Nc1_n  ck_mid  ck_src 0   0   nmos_lvt l=20n nfin=4  $ bench clock buffer
Nc2_p  ck      ck_mid vdd vdd pmos_lvt l=20n nfin=8  $ bench clock buffer
Nc2_n  ck      ck_mid 0   0   nmos_lvt l=20n nfin=8  $ bench clock buffer

* ---- reset, released once -------------------------------------------------
Vpor   por     0  pwl(0 {vdd} 1.03n {vdd} 1.05n 0)

* ---- request flop ---------------------------------------------------------
* static C2MOS rising-edge flop with both outputs, standing for the logic
.subckt request_dff D C Q QN VDD VSS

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

.ends request_dff

* ---- word requests, launched by flops on WCLK rising ----------------------
* Request data changes mid-word, so every flop output is a whole word long.
* Words counted from the first WCLK rising edge after POR release (word 0).
Vrd    rst_d   0  pwl(0 0  5.15n 0  5.17n {vdd}  6.75n {vdd}  6.77n 0
+                         14.95n 0 14.97n {vdd} 16.55n {vdd} 16.57n 0)
Vhd    hold_d  0  pwl(0 0 11.75n 0 11.77n {vdd} 13.35n {vdd} 13.37n 0)
Vsd    slip_d  0  pwl(0 0  8.35n 0  8.37n {vdd}  9.95n {vdd}  9.97n 0)
Xfr    rst_d   wclk  rstreq  rstreq_n  vdd 0  request_dff
Xfh    hold_d  wclk  holdreq holdreq_n vdd 0  request_dff
Xfs    slip_d  wclk  slip    slip_n    vdd 0  request_dff

* ---- device under test ------------------------------------------------------
Xdut   ck por rstreq holdreq slip wclk ldck pdrst pdhold vdd_dut 0  clkdiv

* ---- loads -------------------------------------------------------------------
* LDCK sees the retiming flop input of each demux8.
Xle    ldck  le_q  ck_mid  ck      vdd 0  demux8_stage
Xlo    ldck  lo_q  ck      ck_mid  vdd 0  demux8_stage
Cwclk  wclk   0  {1f*cfac}
Cldck  ldck   0  {0.5f*cfac}
Crst   pdrst  0  {1f*cfac}
Chold  pdhold 0  {1f*cfac}
Cpw    wclk   0  {0.15f*cfac}
Cpl    ldck   0  {0.15f*cfac}
Cpr    pdrst  0  {0.15f*cfac}
Cph    pdhold 0  {0.15f*cfac}

* Start from zero as the lane does. The dynamic flop nodes float in the
* operating point, which does not converge at every corner.
.tran 1p 18n 0 1p uic

.control
run
set wr_singlescale
wrdata clkdiv_tb.txt v(ck) v(wclk) v(ldck) v(pdrst) v(pdhold) v(slip) v(rstreq) v(holdreq)
echo
echo "edge times (ns), 0.35 V crossings"
foreach sig ck wclk ldck pdrst pdhold rstreq holdreq slip
  let n = 1
  repeat 12
    meas tran tr_{$sig} when v({$sig})=0.35 rise=$&n
    meas tran tf_{$sig} when v({$sig})=0.35 fall=$&n
    let n = n + 1
  end
end
meas tran idd avg i(vdut) from=3n to=18n
let pwr = -idd*0.7
print pwr
.endc

.end
