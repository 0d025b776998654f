* demux8 block testbench
* ---------------------------------------------------------------------------
* demux8_tb.sp  even and odd deserializers on a PRBS7 stream
* ---------------------------------------------------------------------------
.param vdd=0.7 rfac=1 cfac=1
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/demux8.sp
.include ../../cells/clkdiv.sp
.temp 25

* ---- supplies --------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vdute  vdd_e   0  {vdd}
Vduto  vdd_o   0  {vdd}

* ---- 5 GHz clock pair through inverter pairs ----------------------------------
Vck    ck_src  0  pulse(0 {vdd} 100p 20p 20p 80p 200p)
Vckn   ckn_src 0  pulse({vdd} 0 100p 20p 20p 80p 200p)
Nc1_p  ck_mid  ck_src  vdd vdd pmos_lvt l=20n nfin=4  $ bench clock buffer
Nc1_n  ck_mid  ck_src  0   0   nmos_lvt l=20n nfin=4  $ bench clock buffer
Nc2_p  ck      ck_mid  vdd vdd pmos_lvt l=20n nfin=8  $ bench clock buffer
Nc2_n  ck      ck_mid  0   0   nmos_lvt l=20n nfin=8  $ bench clock buffer
Nc3_p  ckn_mid ckn_src vdd vdd pmos_lvt l=20n nfin=4  $ bench clock buffer
Nc3_n  ckn_mid ckn_src 0   0   nmos_lvt l=20n nfin=4  $ bench clock buffer
Nc4_p  ckn     ckn_mid vdd vdd pmos_lvt l=20n nfin=8  $ bench clock buffer
Nc4_n  ckn     ckn_mid 0   0   nmos_lvt l=20n nfin=8  $ bench clock buffer

* ---- slicer outputs ----------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1, seed all ones), stream bit 2k to the even lane and
* bit 2k+1 to the odd lane. Each lane crosses mid-rail 60 ps after its own
* buffered CK rising edge (ck at 118 ps, ckn at 218 ps, period 200 ps).
Vde    d_even 0  pwl(
+ 0 0  570p 0  585p {vdd}  770p {vdd}  785p 0  1170p 0
+ 1185p {vdd}  1370p {vdd}  1385p 0  1770p 0  1785p {vdd}  2170p {vdd}
+ 2185p 0  2370p 0  2385p {vdd}  2770p {vdd}  2785p 0  2970p 0
+ 2985p {vdd}  3170p {vdd}  3185p 0  3370p 0  3385p {vdd}  3770p {vdd}
+ 3785p 0  3970p 0  3985p {vdd}  4770p {vdd}  4785p 0  4970p 0
+ 4985p {vdd}  5370p {vdd}  5385p 0  5970p 0  5985p {vdd}  6370p {vdd}
+ 6385p 0  6570p 0  6585p {vdd}  6770p {vdd}  6785p 0  7170p 0
+ 7185p {vdd}  7370p {vdd}  7385p 0  7570p 0  7585p {vdd}  8170p {vdd}
+ 8185p 0  8370p 0  8385p {vdd}  8970p {vdd}  8985p 0  9370p 0
+ 9385p {vdd}  9770p {vdd}  9785p 0  10170p 0  10185p {vdd}  10370p {vdd}
+ 10385p 0  10570p 0  10585p {vdd}  10770p {vdd}  10785p 0  10970p 0
+ 10985p {vdd}  11170p {vdd}  11185p 0  11370p 0  11385p {vdd}  12770p {vdd}
+ 12785p 0  13970p 0  13985p {vdd}  14170p {vdd}  14185p 0  15170p 0
+ 15185p {vdd}  15570p {vdd}  15585p 0)
Vdo    d_odd  0  pwl(
+ 0 0  1270p 0  1285p {vdd}  1470p {vdd}  1485p 0  2470p 0
+ 2485p {vdd}  2870p {vdd}  2885p 0  3670p 0  3685p {vdd}  3870p {vdd}
+ 3885p 0  4070p 0  4085p {vdd}  4270p {vdd}  4285p 0  4870p 0
+ 4885p {vdd}  5670p {vdd}  5685p 0  6070p 0  6085p {vdd}  6270p {vdd}
+ 6285p 0  6870p 0  6885p {vdd}  7070p {vdd}  7085p 0  7270p 0
+ 7285p {vdd}  7670p {vdd}  7685p 0  8070p 0  8085p {vdd}  8670p {vdd}
+ 8685p 0  8870p 0  8885p {vdd}  9070p {vdd}  9085p 0  9270p 0
+ 9285p {vdd}  9470p {vdd}  9485p 0  9870p 0  9885p {vdd}  10870p {vdd}
+ 10885p 0  11070p 0  11085p {vdd}  11270p {vdd}  11285p 0  12070p 0
+ 12085p {vdd}  12670p {vdd}  12685p 0  13270p 0  13285p {vdd}  13470p {vdd}
+ 13485p 0  13870p 0  13885p {vdd}  14070p {vdd}  14085p 0  14470p 0
+ 14485p {vdd}  14870p {vdd}  14885p 0  15070p 0  15085p {vdd}  15470p {vdd}
+ 15485p 0  15670p 0  15685p {vdd}  15870p {vdd}  15885p 0)

* ---- word clock and load strobe ----------------------------------------------
Vpor   por     0  pwl(0 {vdd} 1.03n {vdd} 1.05n 0)
Xdiv   ck por 0 0 0 wclk ldck pdrst pdhold vdd 0  clkdiv

* ---- devices under test --------------------------------------------------------
Xde    d_even ck  ldck e7 e6 e5 e4 e3 e2 e1 e0 vdd_e 0  demux8
Xdo    d_odd  ckn ldck o7 o6 o5 o4 o3 o2 o1 o0 vdd_o 0  demux8

* ---- loads ---------------------------------------------------------------------
* One logic gate input and the probe on every output.
Ce0    e0  0  {1.15f*cfac}
Ce1    e1  0  {1.15f*cfac}
Ce2    e2  0  {1.15f*cfac}
Ce3    e3  0  {1.15f*cfac}
Ce4    e4  0  {1.15f*cfac}
Ce5    e5  0  {1.15f*cfac}
Ce6    e6  0  {1.15f*cfac}
Ce7    e7  0  {1.15f*cfac}
Co0    o0  0  {1.15f*cfac}
Co1    o1  0  {1.15f*cfac}
Co2    o2  0  {1.15f*cfac}
Co3    o3  0  {1.15f*cfac}
Co4    o4  0  {1.15f*cfac}
Co5    o5  0  {1.15f*cfac}
Co6    o6  0  {1.15f*cfac}
Co7    o7  0  {1.15f*cfac}
Cwclk  wclk  0  {1.15f*cfac}

* Start from zero as the lane does. The dynamic flop nodes float in the
* operating point, which does not converge at every corner.
.tran 1p 13n 0 1p uic

.control
run
set wr_singlescale
wrdata demux8_tb.txt v(ck) v(wclk) v(ldck) v(d_even) v(d_odd) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)

* words at WCLK rising, decimal, Q7 as MSB
echo
* edges after POR release only
echo "edge  t_wclk  even  odd"
let n = 1
repeat 7
  meas tran tw when v(wclk)=0.35 rise=$&n td=1.1n
  let we = 0
  let wo = 0
  let k = 0
  repeat 8
    meas tran ve find v(e$&k) at=$&tw
    meas tran vo find v(o$&k) at=$&tw
    let we = we + (ve gt 0.35)*2^k
    let wo = wo + (vo gt 0.35)*2^k
    let k = k + 1
  end
  echo "$&n  $&tw  $&we  $&wo"
  let n = n + 1
end

* supply power per demux8, settled words only
meas tran ie avg i(vdute) from=3n to=13n
meas tran io avg i(vduto) from=3n to=13n
let pe = -ie*0.7
let po = -io*0.7
print pe po
.endc

.end
