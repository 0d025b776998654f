* ---------------------------------------------------------------------------
* detector_tb.sp  peak detector threshold accuracy across two bursts
* ---------------------------------------------------------------------------
.param vdd=0.7 rfac=1 cfac=1 half=0
.csparam supply={vdd}
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../cells/pkdet_top.sp
.include ../../cells/pkdet_bot.sp
.include ../../cells/follower.sp
.temp 25

* The hold nodes have no DC path in hold, so the operating point does not
* converge without a small shunt conductance on every node.
.options rshunt=1e12

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
Vdd     VDD     VSS     {vdd}
Vdet    VDDDET  VSS     {vdd}
Vfol    VDDFOL  VSS     {vdd}
Vss     VSS     0       0
I1      VDD     vbn     20u
Nd      vbn     vbn     VSS    VSS   nmos_lvt  l=20n nfin=4
Np      vbp     vbp     VDD    VDD   pmos_lvt  l=20n nfin=4
I2      vbp     VSS     20u

* ---------------------------------------------------------------------------
* pad stimulus
* ---------------------------------------------------------------------------
* dark, then a 400 mVpp burst at 4.0 ns and an 80 mVpp burst at 10.4 ns
* data bits 00000010000011000010100011110010 (PRBS7)
Vpad    padsrc  VSS  pwl(
+ 0.000n 0.350 5.600n 0.350 5.640n 0.550 5.800n 0.550 5.840n 0.150 6.000n 0.150
+ 6.040n 0.550 6.200n 0.550 6.240n 0.150 6.400n 0.150 6.440n 0.550 6.600n 0.550
+ 6.640n 0.150 6.800n 0.150 6.840n 0.550 7.000n 0.550 7.040n 0.150 7.800n 0.150
+ 7.840n 0.550 7.900n 0.550 7.940n 0.150 8.400n 0.150 8.440n 0.550 8.600n 0.550
+ 8.640n 0.150 9.000n 0.150 9.040n 0.550 9.100n 0.550 9.140n 0.150 9.200n 0.150
+ 9.240n 0.550 9.300n 0.550 9.340n 0.150 9.600n 0.150 9.640n 0.550 10.000n 0.550
+ 10.040n 0.150 10.200n 0.150 10.240n 0.550 10.300n 0.550 10.340n 0.150 10.400n 0.150
+ 10.440n 0.350 12.000n 0.350 12.040n 0.390 12.200n 0.390 12.240n 0.310 12.400n 0.310
+ 12.440n 0.390 12.600n 0.390 12.640n 0.310 12.800n 0.310 12.840n 0.390 13.000n 0.390
+ 13.040n 0.310 13.200n 0.310 13.240n 0.390 13.400n 0.390 13.440n 0.310 14.200n 0.310
+ 14.240n 0.390 14.300n 0.390 14.340n 0.310 14.800n 0.310 14.840n 0.390 15.000n 0.390
+ 15.040n 0.310 15.400n 0.310 15.440n 0.390 15.500n 0.390 15.540n 0.310 15.600n 0.310
+ 15.640n 0.390 15.700n 0.390 15.740n 0.310 16.000n 0.310 16.040n 0.390 16.400n 0.390
+ 16.440n 0.310 16.600n 0.310 16.640n 0.390 16.700n 0.390 16.740n 0.310 16.800n 0.310
+ 16.840n 0.350 17.600n 0.350
+ )
Rpad    padsrc  pad     {50*rfac}
Cpad    pad     VSS     {150f*cfac}

* ---------------------------------------------------------------------------
* control drivers
* ---------------------------------------------------------------------------
* dark reset 0..3.0 ns, hold at dark, then reset over guard bits 2..13 and
* hold from the first data bit of each burst
Vrst    rstsrc  VSS     pwl(0 {vdd} 3.0n {vdd} 3.02n 0
+                           4.2n 0 4.22n {vdd} 5.4n {vdd} 5.42n 0
+                           10.6n 0 10.62n {vdd} 11.8n {vdd} 11.82n 0)
Vhold   holdsrc VSS     pwl(0 0 3.0n 0 3.02n {vdd} 4.2n {vdd} 4.22n 0
+                           7.2n 0 7.22n {vdd} 10.6n {vdd} 10.62n 0
+                           13.6n 0 13.62n {vdd})
Vhalf   halfsrc VSS     {half*vdd}

Nr1p    rstb    rstsrc  VDD    VDD   pmos_lvt  l=20n nfin=2
Nr1n    rstb    rstsrc  VSS    VSS   nmos_lvt  l=20n nfin=2
Nr2p    pdrst   rstb    VDD    VDD   pmos_lvt  l=20n nfin=4
Nr2n    pdrst   rstb    VSS    VSS   nmos_lvt  l=20n nfin=4
Nh1p    holdb   holdsrc VDD    VDD   pmos_lvt  l=20n nfin=2
Nh1n    holdb   holdsrc VSS    VSS   nmos_lvt  l=20n nfin=2
Nh2p    pdhold  holdb   VDD    VDD   pmos_lvt  l=20n nfin=4
Nh2n    pdhold  holdb   VSS    VSS   nmos_lvt  l=20n nfin=4
Nf1p    halfb   halfsrc VDD    VDD   pmos_lvt  l=20n nfin=2
Nf1n    halfb   halfsrc VSS    VSS   nmos_lvt  l=20n nfin=2
Nf2p    halfsel halfb   VDD    VDD   pmos_lvt  l=20n nfin=4
Nf2n    halfsel halfb   VSS    VSS   nmos_lvt  l=20n nfin=4

* ---------------------------------------------------------------------------
* detectors and followers
* ---------------------------------------------------------------------------
Xtop    pad  top  pdrst pdhold halfsel vbn vbp VDDDET VSS  pkdet_top
Xbot    pad  bot  pdrst pdhold halfsel vbn vbp VDDDET VSS  pkdet_bot
Xfsig   pad  fsig vbn VDDFOL VSS  follower
Xftop   top  ftop vbn VDDFOL VSS  follower
Xfbot   bot  fbot vbn VDDFOL VSS  follower

* averaging network and subtractor gate loads
Ravgt   ftop    vavg    {5k*rfac}
Ravgb   fbot    vavg    {5k*rfac}
Nlsig   VDD     fsig    VDD    VDD   pmos_lvt  l=20n nfin=8
Nlavg   VDD     vavg    VDD    VDD   pmos_lvt  l=20n nfin=8
Nltop   VDD     ftop    VDD    VDD   pmos_lvt  l=20n nfin=4
Nlbot   VDD     fbot    VDD    VDD   pmos_lvt  l=20n nfin=4

* probe loading
Cptop   top     VSS     {0.15f*cfac}
Cpbot   bot     VSS     {0.15f*cfac}
Cpavg   vavg    VSS     {0.15f*cfac}
Cpsig   fsig    VSS     {0.15f*cfac}

.tran 0.5p 17.6n

.control
run

* dark in reset, then hold at dark
meas tran top_dark   find v(top)  at=2.95n
meas tran bot_dark   find v(bot)  at=2.95n
meas tran avg_dark   find v(vavg) at=2.95n
meas tran top_dhold  find v(top)  at=4.15n
meas tran bot_dhold  find v(bot)  at=4.15n

* 400 mVpp burst
meas tran top_a0     find v(top)  at=7.25n
meas tran bot_a0     find v(bot)  at=7.25n
meas tran avg_a0     find v(vavg) at=7.25n
meas tran top_a1     find v(top)  at=10.35n
meas tran bot_a1     find v(bot)  at=10.35n

* 80 mVpp burst
meas tran top_b0     find v(top)  at=13.65n
meas tran bot_b0     find v(bot)  at=13.65n
meas tran avg_b0     find v(vavg) at=13.65n
meas tran top_b1     find v(top)  at=16.75n
meas tran bot_b1     find v(bot)  at=16.75n

* attack to within 1 % of the 200 mV step from dark
let top_level = top_a0 - 2m
let bot_level = bot_a0 + 2m
meas tran a_top_settle when v(top)=$&top_level rise=1 from=5.6n
meas tran a_bot_settle when v(bot)=$&bot_level fall=1 from=5.6n

* supply currents
meas tran idet avg i(Vdet) from=0 to=17.6n
meas tran ifol avg i(Vfol) from=0 to=17.6n

let dark_mean      = (top_dark + bot_dark)/2
let dark_offset    = dark_mean - 0.35
let dark_hold_mean = (top_dhold + bot_dhold)/2
let a_offset       = (top_a0 + bot_a0)/2 - 0.35
let b_offset       = (top_b0 + bot_b0)/2 - 0.35
let a_error_mv     = (a_offset - dark_offset)*1e3
let b_error_mv     = (b_offset - dark_offset)*1e3
let a_error_pct    = a_error_mv/400*100
let b_error_pct    = b_error_mv/80*100
let a_top_mv       = (top_a0 - 0.55)*1e3 - (top_dark - 0.35)*1e3
let a_bot_mv       = (bot_a0 - 0.15)*1e3 - (bot_dark - 0.35)*1e3
let b_top_mv       = (top_b0 - 0.39)*1e3 - (top_dark - 0.35)*1e3
let b_bot_mv       = (bot_b0 - 0.31)*1e3 - (bot_dark - 0.35)*1e3
let a_droop_top_mv = (top_a1 - top_a0)*1e3
let a_droop_bot_mv = (bot_a1 - bot_a0)*1e3
let b_droop_top_mv = (top_b1 - top_b0)*1e3
let b_droop_bot_mv = (bot_b1 - bot_b0)*1e3
let a_tap_error_mv = (avg_a0 - avg_dark)*1e3
let b_tap_error_mv = (avg_b0 - avg_dark)*1e3
let a_top_attack_ns = (a_top_settle - 5.6n)*1e9
let a_bot_attack_ns = (a_bot_settle - 5.6n)*1e9
let det_power_uw   = -idet*supply*1e6
let fol_power_uw   = -ifol*supply*1e6

echo "results"
print dark_mean dark_offset dark_hold_mean
print a_offset b_offset
print a_error_mv a_error_pct b_error_mv b_error_pct
print a_top_mv a_bot_mv b_top_mv b_bot_mv
print a_droop_top_mv a_droop_bot_mv b_droop_top_mv b_droop_bot_mv
print a_tap_error_mv b_tap_error_mv
print a_top_attack_ns a_bot_attack_ns
print det_power_uw fol_power_uw
.endc
.end
