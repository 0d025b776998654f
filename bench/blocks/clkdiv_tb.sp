* clkdiv block testbench
* ---------------------------------------------------------------------------
* clkdiv_tb.sp  divide-by-8, request timing, slip and POR
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.csparam supply={vdd}
.include ../../cells/clkdiv.sp
.include ../../cells/demux8.sp
.include ../drivers.sp

* ===========================================================================
* supplies
* ===========================================================================
Vdd    vdd     0  {vdd}
Vdut   vdd_dut 0  {vdd}

* ===========================================================================
* 5 GHz clock through an inverter pair
* ===========================================================================
Vck    ck_src  0  pulse(0 {vdd} 100p 20p 20p 80p 200p)
Nc1_p  ck_mid  ck_src vdd vdd pmos_lvt l=20n nfin=4  $ bench clock buffer
Nc1_n  ck_mid  ck_src 0   0   nmos_lvt l=20n nfin=4  $ bench clock buffer
Nc2_p  ck      ck_mid vdd vdd pmos_lvt l=20n nfin=8  $ bench clock buffer
Nc2_n  ck      ck_mid 0   0   nmos_lvt l=20n nfin=8  $ bench clock buffer

* ===========================================================================
* reset, released once
* ===========================================================================
Vpor   por_src 0  pwl(0 {vdd} 1.03n {vdd} 1.05n 0)
Xpor   por_src por  vdd 0  bench_buffer

* ===========================================================================
* word requests
* ===========================================================================
* Words are counted from the first WCLK rising edge after POR (word 0, at
* 2.763 ns at tt). Each request is high for one word and reaches the divider
* a set time after that word's WCLK edge, between 0 and 1000 ps. The divider
* must act on it in the next word. SLIP in word 5 moves every later edge by
* 200 ps.
*   PDRSTREQ   words 1, 7, 11   at 0, 1000, 500 ps
*   PDHOLDREQ  words 3, 9       at 1000, 0 ps
*   SLIP       word 5           at 300 ps
Vrq    rst_src  0  pwl(0 0 4.3483n 0 4.3683n {vdd} 5.9483n {vdd} 5.9683n 0
+                      15.1483n 0 15.1683n {vdd} 16.7483n {vdd} 16.7683n 0
+                      21.0483n 0 21.0683n {vdd} 22.6483n {vdd} 22.6683n 0)
Vhq    hold_src 0  pwl(0 0 8.5483n 0 8.5683n {vdd} 10.1483n {vdd} 10.1683n 0
+                      17.3483n 0 17.3683n {vdd} 18.9483n {vdd} 18.9683n 0)
Vsq    slip_src 0  pwl(0 0 11.0483n 0 11.0683n {vdd} 12.8483n {vdd} 12.8683n 0)
Xrq    rst_src  rstreq   vdd 0  bench_buffer
Xhq    hold_src holdreq  vdd 0  bench_buffer
Xsq    slip_src slip     vdd 0  bench_buffer

* ===========================================================================
* device under test
* ===========================================================================
Xdut   ck por rstreq holdreq slip wclk ldck pdrst pdhold vdd_dut 0  clkdiv

* ===========================================================================
* loads
* ===========================================================================
* LDCK sees the first phase flop of each demux8.
Xle    ldck  le_q  le_qn  ck      ck_mid  vdd 0  demux8_flop
Xlo    ldck  lo_q  lo_qn  ck_mid  ck      vdd 0  demux8_flop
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
.tran 1p 24n 0 1p uic

.control
run
let mid = supply/2
set wr_singlescale
wrdata clkdiv_tb.txt v(ck) v(wclk) v(ldck) v(pdrst) v(pdhold) v(slip) v(rstreq) v(holdreq)

* WCLK parked high through POR
meas tran wclk_por_min min v(wclk) from=0.3n to=1.05n

* word clock edges after POR, word n at edge n+1
let n = 1
repeat 14
  meas tran tw when v(wclk)=$&mid rise=$&n td=1.1n
  let tw{$&n} = tw
  let n = n + 1
end
let period = tw3 - tw2
let slipped_ps = ((tw7 - tw6) - period)*1e12
print period slipped_ps

* request arrival after the word's WCLK edge (ps)
meas tran ta_r1 when v(rstreq)=$&mid rise=1 td=1.1n
meas tran ta_r2 when v(rstreq)=$&mid rise=2 td=1.1n
meas tran ta_r3 when v(rstreq)=$&mid rise=3 td=1.1n
meas tran ta_h1 when v(holdreq)=$&mid rise=1 td=1.1n
meas tran ta_h2 when v(holdreq)=$&mid rise=2 td=1.1n
let arrive_r1 = (ta_r1 - tw2)*1e12
let arrive_r2 = (ta_r2 - tw8)*1e12
let arrive_r3 = (ta_r3 - tw12)*1e12
let arrive_h1 = (ta_h1 - tw4)*1e12
let arrive_h2 = (ta_h2 - tw10)*1e12
print arrive_r1 arrive_r2 arrive_r3 arrive_h1 arrive_h2

* reset windows in bits after the next word's WCLK edge, 2 to 14 expected
meas tran tr_rst1 when v(pdrst)=$&mid rise=1 td=1.1n
meas tran tf_rst1 when v(pdrst)=$&mid fall=1 td=1.1n
meas tran tr_rst2 when v(pdrst)=$&mid rise=2 td=1.1n
meas tran tf_rst2 when v(pdrst)=$&mid fall=2 td=1.1n
meas tran tr_rst3 when v(pdrst)=$&mid rise=3 td=1.1n
meas tran tf_rst3 when v(pdrst)=$&mid fall=3 td=1.1n
let rst1_from = (tr_rst1 - tw3)/100p
let rst1_to = (tf_rst1 - tw3)/100p
let rst2_from = (tr_rst2 - tw9)/100p
let rst2_to = (tf_rst2 - tw9)/100p
let rst3_from = (tr_rst3 - tw13)/100p
let rst3_to = (tf_rst3 - tw13)/100p
print rst1_from rst1_to rst2_from rst2_to rst3_from rst3_to

* hold from the next word's WCLK edge to the next reset window
meas tran tr_hold1 when v(pdhold)=$&mid rise=1 td=1.1n
meas tran tf_hold1 when v(pdhold)=$&mid fall=1 td=1.1n
meas tran tr_hold2 when v(pdhold)=$&mid rise=2 td=1.1n
meas tran tf_hold2 when v(pdhold)=$&mid fall=2 td=1.1n
let hold1_start_ps = (tr_hold1 - tw5)*1e12
let hold1_end_ps = (tf_hold1 - tr_rst2)*1e12
let hold2_start_ps = (tr_hold2 - tw11)*1e12
let hold2_end_ps = (tf_hold2 - tr_rst3)*1e12
print hold1_start_ps hold1_end_ps hold2_start_ps hold2_end_ps

* no window or hold outside those words (V)
let a0 = tw1
let a1 = tr_rst1 - 50p
let b0 = tf_rst1 + 50p
let b1 = tr_rst2 - 50p
let c0 = tf_rst2 + 50p
let c1 = tr_rst3 - 50p
let d0 = tf_rst3 + 50p
meas tran q1 max v(pdrst) from=$&a0 to=$&a1
meas tran q2 max v(pdrst) from=$&b0 to=$&b1
meas tran q3 max v(pdrst) from=$&c0 to=$&c1
meas tran q4 max v(pdrst) from=$&d0 to=24n
let quiet = vector(4)
let quiet[0] = q1
let quiet[1] = q2
let quiet[2] = q3
let quiet[3] = q4
let rst_quiet_max = vecmax(quiet)
let e1 = tr_hold1 - 50p
let f0 = tf_hold1 + 50p
let f1 = tr_hold2 - 50p
let g0 = tf_hold2 + 50p
meas tran u1 max v(pdhold) from=$&a0 to=$&e1
meas tran u2 max v(pdhold) from=$&f0 to=$&f1
meas tran u3 max v(pdhold) from=$&g0 to=24n
let still = vector(3)
let still[0] = u1
let still[1] = u2
let still[2] = u3
let hold_quiet_max = vecmax(still)
print rst_quiet_max hold_quiet_max

* LDCK and WCLK after the CK edge that starts the word (ps)
meas tran tck when v(ck)=$&mid rise=1 td=2.6n
let wclk_delay_ps = (tw1 - tck)*1e12
meas tran tl when v(ldck)=$&mid rise=1 td=3.2n
meas tran tck3 when v(ck)=$&mid rise=1 td=3.2n
let ldck_delay_ps = (tl - tck3)*1e12
print wclk_delay_ps ldck_delay_ps

meas tran idd avg i(vdut) from=3n to=24n
let pwr = -idd*supply
print pwr
.endc

.end
