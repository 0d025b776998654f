limamp block testbench
* ---------------------------------------------------------------------------
* limamp_tb.sp  limamp gain, limit, CM, bandwidth and power
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.include ../../cells/limamp.sp
.include ../../cells/slicer.sp

.param vcm=0.25 asleep=0

* supplies
Vsupply  vdd    0    {vdd}
Vlimamp  vdd    vddl 0

* bias diodes
I1       vdd    vbn  20u
Nd       vbn    vbn  0    0    nmos_lvt  l=20n  nfin=4
Np       vbp    vbp  vdd  vdd  pmos_lvt  l=20n  nfin=4
I2       vbp    0    {20u*(1-asleep)}

* idle control and VBP clamp, as in the bias block
Vidle    idle   0    {vdd*asleep}
Vawake   awake  0    {vdd*(1-asleep)}
Nclampp  vbp    awake vdd  vdd  pmos_lvt  l=20n  nfin=4

* differential stimulus
* The pulse on Vdiff is a 200 mVppd square at 5 GHz, the 1010 pattern at 10 Gb/s.
Vdiff    diff   0    dc 0 ac 1 pulse(-0.1 0.1 0 20p 20p 80p 200p)
Vcm      cm     0    {vcm}
Einp     drivep cm   diff 0  0.5
Einn     driven cm   diff 0 -0.5

* CTLE output resistance
Rdrivep  drivep inp  {234*rfac}
Rdriven  driven inn  {234*rfac}

* device under test
Xlimamp  inp    inn    outp   outn   idle vbn  vbp  vddl  0    limamp

* even and odd slicers
Vckeven  ckeven 0      pulse(0 {vdd} 50p 20p 20p 80p 200p)
Vckodd   ckodd  0      pulse({vdd} 0 50p 20p 20p 80p 200p)
Xeven    outp   outn   ckeven vdd 0 0 0 0 qeven qbeven vbn vbp vdd 0 slicer
Xodd     outp   outn   ckodd  vdd 0 0 0 0 qodd  qbodd  vbn vbp vdd 0 slicer

* operating point aids
* The slicer trim stacks leave nodes floating when their selects are off, and
* the output latches are bistable. A 10 Gohm shunt and a start state let the
* operating point converge.
.options rshunt=1e10
.nodeset v(qeven)=0 v(qbeven)={vdd} v(qodd)=0 v(qbodd)={vdd}
+        v(xodd.decp)=0 v(xodd.decn)={vdd}

* probe load
Cprobep  outp   0      {0.15f*cfac}
Cproben  outn   0      {0.15f*cfac}

.control
set noaskquit
op
let power_mw = abs(i(Vlimamp))*vdd*1e3
let out_cm = (v(outp)+v(outn))/2
print out_cm power_mw

ac dec 40 10e6 200e9
let gain = mag(v(outp)-v(outn))
meas ac gain_dc   find gain at=10e6
meas ac gain_5g   find gain at=5e9
let gain_3db = gain_dc/sqrt(2)
meas ac bandwidth when gain=$&gain_3db cross=1

dc Vdiff -0.6 0.6 0.005
let vod = v(outp)-v(outn)
meas dc swing_pos max vod
meas dc swing_neg min vod
meas dc vod_100mv find vod at=0.1
let swing_ppd = swing_pos-swing_neg
print swing_ppd

tran 0.5p 2n
let vod = v(outp)-v(outn)
meas tran eye_high min vod from=1.05n to=1.09n
meas tran eye_low  max vod from=1.15n to=1.19n
meas tran t_rise   when vod=0 rise=5
meas tran t_in     when v(diff)=0 rise=5
let delay_ps = (t_rise-t_in)*1e12
print delay_ps

* idle: tail clamped off, pull-ups cut
alterparam asleep=1
reset
op
let idle_power_uw = abs(i(Vlimamp))*vdd*1e6
print idle_power_uw
.endc

.end
