detector block testbench
* ---------------------------------------------------------------------------
* detector_tb.sp  peak detectors through the channel, two bursts
* ---------------------------------------------------------------------------
.param half=0
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.csparam supply={vdd}
.include ../../cells/term.sp
.include ../../cells/pkdet_top.sp
.include ../../cells/pkdet_bot.sp
.include ../../cells/follower.sp
.include ../../cells/subtractor.sp
.include ../../cells/idac8.sp
.include ../../cells/ctle.sp
.include ../../cells/bias.sp
.include ../channel.sp
.include ../tia.sp
.include ../drivers.sp

* The hold nodes have no DC path in hold, so every node gets a 1 Tohm shunt.
.options rshunt=1e12

* ===========================================================================
* Supplies and bias
* ===========================================================================
Vdet     vdddet  0       {vdd}
Vfol     vddfol  0       {vdd}
Vrest    vdd     0       {vdd}
Vbench   vddb    0       {vdd}
Ibias    vddb    ibias   20u
Vidle    idlesrc 0       0
xidledrv idlesrc idle    vddb    0      bench_buffer
xbias    ibias   idle    vbn     vbp    vdd 0  bias
Vvtt     vttsrc  0       0.35
Rvtt     vttsrc  vttwire 2
Lvtt     vttwire vtt     0.1n

* ===========================================================================
* TIA and channel
* ===========================================================================
* Words of 1.6 ns from 0.2 ns: start, dark reset, dark hold, 400 mVpp burst
* (guard, 1100 preamble, 32 PRBS7 bits), 80 mVpp burst, then a guard and 36
* preamble bits at 80 mVpp for the attack figure. The EMF swings twice the pad.
Vemf     emf     0       pwl(
+ 0.000n 0.350 6.579n 0.350 6.621n 0.750 6.779n 0.750 6.821n -0.050 6.979n -0.050
+ 7.021n 0.750 7.179n 0.750 7.221n -0.050 7.379n -0.050 7.421n 0.750 7.579n 0.750
+ 7.621n -0.050 7.779n -0.050 7.821n 0.750 7.979n 0.750 8.021n -0.050 8.179n -0.050
+ 8.221n 0.750 8.879n 0.750 8.921n -0.050 9.479n -0.050 9.521n 0.750 9.579n 0.750
+ 9.621n -0.050 10.079n -0.050 10.121n 0.750 10.279n 0.750 10.321n -0.050 10.679n -0.050
+ 10.721n 0.750 10.779n 0.750 10.821n -0.050 10.879n -0.050 10.921n 0.750 10.979n 0.750
+ 11.021n -0.050 11.279n -0.050 11.321n 0.750 11.379n 0.750 11.421n 0.350 12.979n 0.350
+ 13.021n 0.430 13.179n 0.430 13.221n 0.270 13.379n 0.270 13.421n 0.430 13.579n 0.430
+ 13.621n 0.270 13.779n 0.270 13.821n 0.430 13.979n 0.430 14.021n 0.270 14.179n 0.270
+ 14.221n 0.430 14.379n 0.430 14.421n 0.270 14.579n 0.270 14.621n 0.430 14.879n 0.430
+ 14.921n 0.270 15.079n 0.270 15.121n 0.430 15.179n 0.430 15.221n 0.270 15.479n 0.270
+ 15.521n 0.430 15.579n 0.430 15.621n 0.270 15.679n 0.270 15.721n 0.430 15.879n 0.430
+ 15.921n 0.270 16.079n 0.270 16.121n 0.430 16.379n 0.430 16.421n 0.270 16.479n 0.270
+ 16.521n 0.430 16.579n 0.430 16.621n 0.270 16.679n 0.270 16.721n 0.430 16.779n 0.430
+ 16.821n 0.270 16.979n 0.270 17.021n 0.430 17.479n 0.430 17.521n 0.270 17.579n 0.270
+ 17.621n 0.430 17.679n 0.430 17.721n 0.270 17.779n 0.270 17.821n 0.350 19.379n 0.350
+ 19.421n 0.430 19.579n 0.430 19.621n 0.270 19.779n 0.270 19.821n 0.430 19.979n 0.430
+ 20.021n 0.270 20.179n 0.270 20.221n 0.430 20.379n 0.430 20.421n 0.270 20.579n 0.270
+ 20.621n 0.430 20.779n 0.430 20.821n 0.270 20.979n 0.270 21.021n 0.430 21.179n 0.430
+ 21.221n 0.270 21.379n 0.270 21.421n 0.430 21.579n 0.430 21.621n 0.270 21.779n 0.270
+ 21.821n 0.430 21.979n 0.430 22.021n 0.270 22.179n 0.270 22.221n 0.430 22.379n 0.430
+ 22.421n 0.270 22.579n 0.270 22.621n 0.430 22.779n 0.430 22.821n 0.270 22.979n 0.270
+ 23.021n 0.350
+ )
xtia     emf     tiaout  tia
xchannel tiaout  pad     channel

* ===========================================================================
* Reset and hold requests
* ===========================================================================
* Reset over bits 2 to 13 of the dark and guard words, hold from the first
* data bit until the next reset, as clkdiv makes them.
Vrst     rstsrc 0       pwl(0 0 1.98n 0 2.02n {vdd} 3.18n {vdd}
+                           3.22n 0 5.18n 0 5.22n {vdd} 6.38n {vdd}
+                           6.42n 0 11.58n 0 11.62n {vdd} 12.78n {vdd}
+                           12.82n 0 17.98n 0 18.02n {vdd} 19.18n {vdd}
+                           19.22n 0)
Vhold    holdsrc 0       pwl(0 0 3.43n 0 3.47n {vdd} 5.18n {vdd}
+                           5.22n 0 8.23n 0 8.27n {vdd} 11.58n {vdd}
+                           11.62n 0 14.63n 0 14.67n {vdd} 17.98n {vdd}
+                           18.02n 0)
Vhalf    halfsrc 0       {half*vdd}
xrstdrv  rstsrc  pdrst   vddb    0      bench_buffer
xholddrv holdsrc pdhold  vddb    0      bench_buffer
xhalfdrv halfsrc halfsel vddb    0      bench_buffer

* ===========================================================================
* Detectors and their loads
* ===========================================================================
xterm    pad     vtt     0       term
xtop     pad     top     pdrst   pdhold halfsel vtt vbn vbp vdddet 0  pkdet_top
xbot     pad     bot     pdrst   pdhold halfsel vtt vbn vbp vdddet 0  pkdet_bot
xfsig    pad     sig     vbn     vddfol 0  follower
xftop    top     topb    vbn     vddfol 0  follower
xfbot    bot     botb    vbn     vddfol 0  follower
xsub     sig     topb    botb    outp   outn vbn vbp vdd 0  subtractor
xdac     vdd 0 0 0 0 0 0 0  outp outn vbn vbp vdd 0  idac8
xctle    outp    outn    ctlp    ctln   vbn vbp vdd 0  ctle

* wire loads
Cwpad    pad     0       {0.15f*cfac}
Cwtop    top     0       {0.15f*cfac}
Cwbot    bot     0       {0.15f*cfac}
Cwsig    sig     0       {0.15f*cfac}
Cwtopb   topb    0       {0.15f*cfac}
Cwbotb   botb    0       {0.15f*cfac}
Cwoutp   outp    0       {0.15f*cfac}
Cwoutn   outn    0       {0.15f*cfac}
Cwrst    pdrst   0       {0.15f*cfac}
Cwhold   pdhold  0       {0.15f*cfac}

* The run starts from zero as the lane does, so the dark reset begins from
* the same state as there. It stops 0.5 ns after the last sample because a
* stop on the final source edge ended in a time-step failure at -40 C.
.tran 1p 23.5n 0 2p uic

.control
run

* ===========================================================================
* Dark reference
* ===========================================================================
meas tran pad_dark   avg v(pad) from=3.4n to=5.0n
meas tran top_dark   find v(top) at=3.77n
meas tran bot_dark   find v(bot) at=3.77n

* ===========================================================================
* 400 mVpp burst
* ===========================================================================
meas tran pad_mid1   avg v(pad) from=7.06n to=8.26n
meas tran pad_max1   max v(pad) from=8.2n to=11.4n
meas tran pad_min1   min v(pad) from=8.2n to=11.4n
meas tran top_held1  find v(top) at=8.57n
meas tran bot_held1  find v(bot) at=8.57n
meas tran top_late1  find v(top) at=11.5n
meas tran bot_late1  find v(bot) at=11.5n
meas tran pre_max1   max v(pad) from=6.6n to=8.3n
meas tran pre_min1   min v(pad) from=6.6n to=8.3n
meas tran top_max1   max v(top) from=6.6n to=8.3n
meas tran bot_min1   min v(bot) from=6.6n to=8.3n

* ===========================================================================
* 80 mVpp burst
* ===========================================================================
meas tran pad_mid2   avg v(pad) from=13.46n to=14.66n
meas tran pad_max2   max v(pad) from=14.6n to=17.8n
meas tran pad_min2   min v(pad) from=14.6n to=17.8n
meas tran top_held2  find v(top) at=14.97n
meas tran bot_held2  find v(bot) at=14.97n
meas tran pre_max2   max v(pad) from=13.0n to=14.7n
meas tran pre_min2   min v(pad) from=13.0n to=14.7n
meas tran top_max2   max v(top) from=13.0n to=14.7n
meas tran bot_min2   min v(bot) from=13.0n to=14.7n

* ===========================================================================
* Attack over the long preamble
* ===========================================================================
* Residual after 8 charging bits against the value after 16. It is taken in
* magnitude because a settled detector can drift a few uV the other way.
meas tran t_arrive   when v(pad)=0.36 rise=1 from=19.3n
let t_top0 = t_arrive
let t_top1 = t_arrive + 1.6n
let t_top2 = t_arrive + 3.2n
let t_bot0 = t_arrive + 0.2n
let t_bot1 = t_arrive + 1.8n
let t_bot2 = t_arrive + 3.4n
meas tran top_a0     find v(top) at=t_top0
meas tran top_a1     find v(top) at=t_top1
meas tran top_a2     find v(top) at=t_top2
meas tran bot_a0     find v(bot) at=t_bot0
meas tran bot_a1     find v(bot) at=t_bot1
meas tran bot_a2     find v(bot) at=t_bot2

* supply currents
meas tran idet       avg i(Vdet) from=1.8n to=23.5n
meas tran ifol       avg i(Vfol) from=1.8n to=23.5n

* ===========================================================================
* Figures
* ===========================================================================
let dark_offset   = (top_dark + bot_dark)/2 - pad_dark
let swing1        = pad_max1 - pad_min1
let swing2        = pad_max2 - pad_min2
let vth_error1_pct = 100*((top_held1 + bot_held1)/2 - pad_mid1 - dark_offset)/swing1
let vth_error2_pct = 100*((top_held2 + bot_held2)/2 - pad_mid2 - dark_offset)/swing2
let top_over1_mv  = 1e3*(top_max1 - pre_max1)
let bot_over1_mv  = 1e3*(pre_min1 - bot_min1)
let top_over2_mv  = 1e3*(top_max2 - pre_max2)
let bot_over2_mv  = 1e3*(pre_min2 - bot_min2)
let top_attack_ns = -0.8/ln(abs(top_a2 - top_a1)/abs(top_a2 - top_a0))
let bot_attack_ns = -0.8/ln(abs(bot_a2 - bot_a1)/abs(bot_a2 - bot_a0))
let top_droop_mv  = 1e3*(top_held1 - top_late1)
let bot_droop_mv  = 1e3*(bot_late1 - bot_held1)
let top_hold_ns   = 2.93*(top_held1 - pad_mid1)/abs(top_held1 - top_late1)
let bot_hold_ns   = 2.93*(pad_mid1 - bot_held1)/abs(bot_late1 - bot_held1)
let det_power_uw  = -idet*supply*1e6
let fol_power_uw  = -ifol*supply*1e6
let swing1_mv     = 1e3*swing1
let swing2_mv     = 1e3*swing2

echo "results"
print vth_error2_pct vth_error1_pct swing1_mv swing2_mv
print top_over2_mv bot_over2_mv top_over1_mv bot_over1_mv
print top_attack_ns bot_attack_ns
print top_droop_mv bot_droop_mv top_hold_ns bot_hold_ns
print det_power_uw fol_power_uw
.endc
.end
