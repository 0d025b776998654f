subtractor block testbench
* ---------------------------------------------------------------------------
* subtractor_tb.sp  Transfer, gain, CM, bandwidth and power
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.include ../../cells/subtractor.sp
.include ../../cells/idac8.sp
.include ../../cells/ctle.sp

* ===========================================================================
* Supplies and bias
* ===========================================================================
Vsub     vddsub  0      {vdd}
Vdac     vdddac  0      {vdd}
Vctle    vddctle 0      {vdd}
I1       vddsub  vbn    20u
Nd       vbn     vbn    0       0       nmos_lvt  l=20n nfin=4
Np       vbp     vbp    vddsub  vddsub  pmos_lvt  l=20n nfin=4
I2       vbp     0      20u

* ===========================================================================
* Follower outputs
* ===========================================================================
* Dark level of the 1024-fin follower at tt (pad at 0.35 V), each through
* its 1/gm of about 400 ohm.
Vsig     sigsrc  0      dc 0.23 ac 1
Vtop     topsrc  0      0.23
Vbot     botsrc  0      0.23
Rsig     sigsrc  sig    {400*rfac}
Rtop     topsrc  top    {400*rfac}
Rbot     botsrc  bot    {400*rfac}

* ===========================================================================
* Device under test and loads
* ===========================================================================
Xsub     sig top bot outp outn vbn vbp vddsub 0 subtractor

* offset DAC at code 128
Xdac     vdddac 0 0 0 0 0 0 0 outp outn vbn vbp vdddac 0 idac8

* next stage and probe
Xctle    outp outn ctlep ctlen vbn vbp vddctle 0 ctle
Cloadp   outp    0      {0.15f*cfac}
Cloadn   outn    0      {0.15f*cfac}

.control
op
let cm    = (v(outp) + v(outn)) / 2
let psub  = -i(vsub) * v(vddsub)
let pdac  = -i(vdac) * v(vdddac)
echo "operating point"
print v(outp) v(outn) cm v(xsub.tail) v(xsub.vavg) psub pdac

* bandwidth
ac dec 40 10meg 100g
let gain = mag(v(outp) - v(outn))
meas ac gain0 find gain at=10meg
meas ac gainpeak max gain
let half = gain0 / sqrt(2)
meas ac f3db when gain=half fall=1

* transfer over the follower output range (pad 0.15 to 0.55 V)
dc vsig 0.03 0.43 2m
let diff  = v(outp) - v(outn)
let slope = deriv(diff)
meas dc gainsmall find slope at=0.23
meas dc diffmax max diff
meas dc diffmin min diff
let vppd = diffmax - diffmin
meas dc difflow find diff at=0.05
meas dc diffhigh find diff at=0.42
print vppd

* gain at other input levels
foreach level 0.15 0.25 0.3
  alter vsig dc = $level
  alter vtop dc = $level
  alter vbot dc = $level
  let low  = $level - 0.01
  let high = $level + 0.01
  dc vsig $&low $&high 1m
  let slope = deriv(v(outp) - v(outn))
  meas dc gainlevel find slope at=$level
end
.endc
.end
