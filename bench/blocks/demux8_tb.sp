* demux8 block testbench
* ---------------------------------------------------------------------------
* demux8_tb.sp  even and odd deserializers on PRBS7, with an idle gap
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.csparam supply={vdd}
.include ../../cells/demux8.sp
.include ../../cells/clkdiv.sp

* ===========================================================================
* supplies
* ===========================================================================
Vdd    vdd     0  {vdd}
Vdute  vdd_e   0  {vdd}
Vduto  vdd_o   0  {vdd}

* ===========================================================================
* clocks
* ===========================================================================
* 5 GHz pair through an inverter and a NOR, as in the clock buffer. The
* demux clocks stop low for two words while idle is high, and the divider's
* copy never stops.
Vck    ck_src  0  pulse(0 {vdd} 100p 20p 20p 80p 200p)
Vckn   ckn_src 0  pulse({vdd} 0 100p 20p 20p 80p 200p)
Vidle  idle    0  pwl(0 0  8.15n 0  8.17n {vdd}  11.45n {vdd}  11.47n 0)
Xcki   ck_src  ck_mid  vdd 0  tb_inv
Xckni  ckn_src ckn_mid vdd 0  tb_inv
Xckd   ck_mid  0     ckd  vdd 0  tb_nor
Xcke   ck_mid  idle  cke  vdd 0  tb_nor
Xcko   ckn_mid idle  cko  vdd 0  tb_nor

.subckt tb_inv A Y VDD VSS
Np     Y  A  VDD  VDD  pmos_lvt l=20n nfin=4  $ bench clock buffer
Nn     Y  A  VSS  VSS  nmos_lvt l=20n nfin=4  $ bench clock buffer
.ends tb_inv

.subckt tb_nor A B Y VDD VSS
Np1    p1 B  VDD  VDD  pmos_lvt l=20n nfin=8  $ series pair, clock edge near 10 ps
Np2    Y  A  p1   VDD  pmos_lvt l=20n nfin=8  $ series pair, clock edge near 10 ps
Nn1    Y  A  VSS  VSS  nmos_lvt l=20n nfin=4  $ clock edge
Nn2    Y  B  VSS  VSS  nmos_lvt l=20n nfin=4  $ holds low while idle
.ends tb_nor

* ===========================================================================
* slicer outputs
* ===========================================================================
* PRBS7 (x^7 + x^6 + 1, seed all ones), stream bit 2k to the even lane and
* bit 2k+1 to the odd lane, each through a driver sized like the slicer's
* output gate. D crosses mid-rail about 60 ps after its own clock edge.
Vde    de_src  0  pwl(
+  0 0  161p 0  176p {vdd}  961p {vdd}  976p 0  2161p 0  2176p {vdd}  2361p {vdd}
+  2376p 0  3361p 0  3376p {vdd}  3761p {vdd}  3776p 0  4561p 0  4576p {vdd}
+  4761p {vdd}  4776p 0  4961p 0  4976p {vdd}  5161p {vdd}  5176p 0  5761p 0
+  5776p {vdd}  6561p {vdd}  6576p 0  6961p 0  6976p {vdd}  7161p {vdd}  7176p 0
+  7761p 0  7776p {vdd}  7961p {vdd}  7976p 0  8161p 0  8176p {vdd}  8561p {vdd}
+  8576p 0  8961p 0  8976p {vdd}  9561p {vdd}  9576p 0  9761p 0  9776p {vdd}
+  9961p {vdd}  9976p 0  10161p 0  10176p {vdd}  10361p {vdd}  10376p 0  10761p 0
+  10776p {vdd}  11761p {vdd}  11776p 0  11961p 0  11976p {vdd}  12161p {vdd}
+  12176p 0  12961p 0  12976p {vdd}  13561p {vdd}  13576p 0  14161p 0
+  14176p {vdd}  14361p {vdd}  14376p 0  14761p 0  14776p {vdd}  14961p {vdd}
+  14976p 0  15361p 0  15376p {vdd}  15761p {vdd}  15776p 0  15961p 0
+  15976p {vdd})
Vdo    do_src  0  pwl(
+  0 0  261p 0  276p {vdd}  861p {vdd}  876p 0  1461p 0  1476p {vdd}  1661p {vdd}
+  1676p 0  2061p 0  2076p {vdd}  2261p {vdd}  2276p 0  2661p 0  2676p {vdd}
+  3061p {vdd}  3076p 0  3261p 0  3276p {vdd}  3661p {vdd}  3676p 0  3861p 0
+  3876p {vdd}  4061p {vdd}  4076p 0  4261p 0  4276p {vdd}  4661p {vdd}  4676p 0
+  4861p 0  4876p {vdd}  5661p {vdd}  5676p 0  5861p 0  5876p {vdd}  6261p {vdd}
+  6276p 0  6861p 0  6876p {vdd}  7261p {vdd}  7276p 0  7461p 0  7476p {vdd}
+  7661p {vdd}  7676p 0  8061p 0  8076p {vdd}  8261p {vdd}  8276p 0  8461p 0
+  8476p {vdd}  9061p {vdd}  9076p 0  9261p 0  9276p {vdd}  9861p {vdd}  9876p 0
+  10261p 0  10276p {vdd}  10661p {vdd}  10676p 0  11061p 0  11076p {vdd}
+  11261p {vdd}  11276p 0  11461p 0  11476p {vdd}  11661p {vdd}  11676p 0
+  11861p 0  11876p {vdd}  12061p {vdd}  12076p 0  12261p 0  12276p {vdd}
+  13661p {vdd}  13676p 0  14861p 0  14876p {vdd}  15061p {vdd}  15076p 0
+  16061p 0  16076p {vdd})
Xdei   de_src  de_mid  vdd 0  tb_drive
Xdeo   de_mid  d_even  vdd 0  tb_drive
Xdoi   do_src  do_mid  vdd 0  tb_drive
Xdoo   do_mid  d_odd   vdd 0  tb_drive

.subckt tb_drive A Y VDD VSS
Np     Y  A  VDD  VDD  pmos_lvt l=20n nfin=3  $ slicer output gate
Nn     Y  A  VSS  VSS  nmos_lvt l=20n nfin=2  $ slicer output gate
.ends tb_drive

* ===========================================================================
* word clock and load strobe
* ===========================================================================
Vpor   por     0  pwl(0 {vdd} 1.03n {vdd} 1.05n 0)
Xdiv   ckd por 0 0 0 wclk ldck pdrst pdhold vdd 0  clkdiv

* ===========================================================================
* devices under test
* ===========================================================================
Xde    d_even cke ldck e7 e6 e5 e4 e3 e2 e1 e0 vdd_e 0  demux8
Xdo    d_odd  cko ldck o7 o6 o5 o4 o3 o2 o1 o0 vdd_o 0  demux8

* ===========================================================================
* loads
* ===========================================================================
* one logic gate input and the probe on every output
Ce0    e0    0  {1.15f*cfac}
Ce1    e1    0  {1.15f*cfac}
Ce2    e2    0  {1.15f*cfac}
Ce3    e3    0  {1.15f*cfac}
Ce4    e4    0  {1.15f*cfac}
Ce5    e5    0  {1.15f*cfac}
Ce6    e6    0  {1.15f*cfac}
Ce7    e7    0  {1.15f*cfac}
Co0    o0    0  {1.15f*cfac}
Co1    o1    0  {1.15f*cfac}
Co2    o2    0  {1.15f*cfac}
Co3    o3    0  {1.15f*cfac}
Co4    o4    0  {1.15f*cfac}
Co5    o5    0  {1.15f*cfac}
Co6    o6    0  {1.15f*cfac}
Co7    o7    0  {1.15f*cfac}
Cwclk  wclk  0  {1.15f*cfac}

* Start from zero as the lane does, which also tests that the phase register
* finds the word from LDCK alone.
.tran 1p 16n 0 1p uic

.control
run
let mid = supply/2
set wr_singlescale
wrdata demux8_tb.txt v(cke) v(cko) v(wclk) v(ldck) v(d_even) v(d_odd) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)

* words at WCLK rising, decimal, Q7 as MSB
echo
echo "edge  t_wclk  even  odd"
let n = 1
repeat 9
  meas tran tw when v(wclk)=$&mid rise=$&n td=1.1n
  let we = 0
  let wo = 0
  let k = 0
  repeat 8
    meas tran ve find v(e$&k) at=$&tw
    meas tran vo find v(o$&k) at=$&tw
    let we = we + (ve gt mid)*2^k
    let wo = wo + (vo gt mid)*2^k
    let k = k + 1
  end
  echo "$&n  $&tw  $&we  $&wo"
  let n = n + 1
end

* outputs while the demux clocks are stopped
let k = 0
repeat 8
  meas tran emax max v(e$&k) from=8.4n to=11.45n
  meas tran emin min v(e$&k) from=8.4n to=11.45n
  meas tran omax max v(o$&k) from=8.4n to=11.45n
  meas tran omin min v(o$&k) from=8.4n to=11.45n
  echo "idle Q$&k  even $&emin $&emax  odd $&omin $&omax"
  let k = k + 1
end

* supply power per demux8, running words only
meas tran ie avg i(vdute) from=3n to=8n
meas tran io avg i(vduto) from=3n to=8n
let pe = -ie*supply
let po = -io*supply
print pe po
.endc

.end
