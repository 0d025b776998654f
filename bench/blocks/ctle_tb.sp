ctle block testbench
* ---------------------------------------------------------------------------
* ctle_tb.sp  CTLE gain, peaking, CM and power
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.include ../../cells/ctle.sp
.include ../../cells/limamp.sp
.include ../../cells/slicer.sp

.param vcm=0.25

* supplies
Vsupply  vdd    0    {vdd}
Vctle    vdd    vddc 0

* bias diodes
I1       vdd    vbn  20u
Nd       vbn    vbn  0    0    nmos_lvt  l=20n  nfin=4
Np       vbp    vbp  vdd  vdd  pmos_lvt  l=20n  nfin=4
I2       vbp    0    20u

* differential stimulus
Vdiff    diff   0    dc 0 ac 1
Vcm      cm     0    {vcm}
Einp     drivep cm   diff 0  0.5
Einn     driven cm   diff 0 -0.5

* subtractor output resistance
Rdrivep  drivep inp  {280*rfac}
Rdriven  driven inn  {280*rfac}

* device under test
Xctle    inp    inn    outp   outn   vbn  vbp  vddc  0    ctle

* limamp load with its two slicers
Xlimamp  outp   outn   limp   limn   0    vbn  vbp  vdd   0    limamp
Vckeven  ckeven 0      pulse(0 {vdd} 50p 20p 20p 80p 200p)
Vckodd   ckodd  0      pulse({vdd} 0 50p 20p 20p 80p 200p)
Xeven    limp   limn   ckeven vdd 0 0 0 0 qeven qbeven vbn vbp vdd 0 slicer
Xodd     limp   limn   ckodd  vdd 0 0 0 0 qodd  qbodd  vbn vbp vdd 0 slicer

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
foreach cm 0.25 0.20 0.30
  alterparam vcm=$cm
  reset
  echo "input CM $cm V"
  op
  let power_mw = abs(i(Vctle))*vdd*1e3
  let out_cm = (v(outp)+v(outn))/2
  print out_cm power_mw
  ac dec 40 10e6 50e9
  let gain = mag(v(outp)-v(outn))
  meas ac gain_dc   find gain at=10e6
  meas ac gain_5g   find gain at=5e9
  meas ac gain_peak max  gain
  let gain_3db = gain_dc*sqrt(2)
  meas ac f_boost   when gain=$&gain_3db cross=1
end
.endc

.end
