clkbuf block testbench
* ---------------------------------------------------------------------------
* clkbuf_tb.sp  delay, duty, skew, gating and power of clkbuf
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.csparam supply={vdd}
.include ../../cells/clkbuf.sp
.include ../../cells/slicer.sp

* ===========================================================================
* Supplies and bias
* ===========================================================================
Vdd     vdd     0       {vdd}
Vload   vload   0       {vdd}
I1      vload   vbn     20u
Nd      vbn     vbn     0       0       nmos_lvt  l=20n nfin=4
Vcm     cm      0       0.25

* ===========================================================================
* Clock source and idle
* ===========================================================================
Vckp    ckpsrc  0       pulse(0 {vdd} 50p 20p 20p 80p 200p)
Vckn    cknsrc  0       pulse({vdd} 0 50p 20p 20p 80p 200p)
Rckp    ckpsrc  ckp     {50*rfac}
Rckn    cknsrc  ckn     {50*rfac}
Vidle   idle    0       pwl(0 0 1.2n 0 1.22n {vdd} 2.0n {vdd} 2.02n 0)

* ===========================================================================
* Clock buffer and loads
* ===========================================================================
Xclock  ckp     ckn     idle    cke     cko     ckd     vdd     0       clkbuf

* each phase drives one slicer and one demux clock
Xeven   cm      cm      cke     vload   0       0       0       0       qeven   qbeven
+       vbn     0       vload   0       slicer
Xodd    cm      cm      cko     vload   0       0       0       0       qodd    qbodd
+       vbn     0       vload   0       slicer
Cdmxe   cke     0       {4f*cfac}
Cdmxo   cko     0       {4f*cfac}
Cdiv    ckd     0       {3f*cfac}
Cprobe1 cke     0       {0.15f*cfac}
Cprobe2 cko     0       {0.15f*cfac}
Cprobe3 ckd     0       {0.15f*cfac}

* The operating point of the slicer loads fails to converge without a shunt on their trim stacks
.options rshunt=1e10
.tran 0.25p 2.6n

.control
set noaskquit
run
let mid = supply/2

* delay from input crossing to output crossing
meas tran delay_e_rise trig v(ckp) val=$&mid rise=3 targ v(cke) val=$&mid rise=3
meas tran delay_e_fall trig v(ckp) val=$&mid fall=3 targ v(cke) val=$&mid fall=3
meas tran delay_o_rise trig v(ckn) val=$&mid rise=3 targ v(cko) val=$&mid rise=3
meas tran delay_o_fall trig v(ckn) val=$&mid fall=3 targ v(cko) val=$&mid fall=3
meas tran delay_d_rise trig v(ckp) val=$&mid rise=3 targ v(ckd) val=$&mid rise=3
meas tran delay_d_fall trig v(ckp) val=$&mid fall=3 targ v(ckd) val=$&mid fall=3

* duty and phase
meas tran high_e trig v(cke) val=$&mid rise=3 targ v(cke) val=$&mid fall=3
meas tran high_o trig v(cko) val=$&mid rise=3 targ v(cko) val=$&mid fall=4
meas tran high_d trig v(ckd) val=$&mid rise=3 targ v(ckd) val=$&mid fall=3
meas tran e_to_o trig v(cke) val=$&mid rise=3 targ v(cko) val=$&mid rise=3
let duty_e_ps = 1e12*(high_e - 100p)
let duty_o_ps = 1e12*(high_o - 100p)
let duty_d_ps = 1e12*(high_d - 100p)
let skew_ps = 1e12*(e_to_o - 100p)

* gating, idle from 1.2 ns to 2.0 ns
meas tran idle_e_max max v(cke) from=1.35n to=2.0n
meas tran idle_o_max max v(cko) from=1.35n to=2.0n
meas tran idle_d_min min v(ckd) from=1.35n to=2.0n
meas tran idle_d_max max v(ckd) from=1.35n to=2.0n
meas tran wake_e_max max v(cke) from=2.2n to=2.6n
meas tran wake_o_max max v(cko) from=2.2n to=2.6n

* power over five clock periods
meas tran iclock avg i(vdd) from=0.2n to=1.2n
let power_uw = -1e6*supply*iclock

let delay_e_ps = 1e12*delay_e_rise
let delay_o_ps = 1e12*delay_o_rise
let delay_d_ps = 1e12*delay_d_rise
let idle_e_mv = 1000*idle_e_max
let idle_o_mv = 1000*idle_o_max
let idle_d_swing = idle_d_max - idle_d_min
let wake_e = wake_e_max
let wake_o = wake_o_max

echo "delay_e_ps      = $&delay_e_ps"
echo "delay_o_ps      = $&delay_o_ps"
echo "delay_d_ps      = $&delay_d_ps"
echo "duty_e_ps       = $&duty_e_ps"
echo "duty_o_ps       = $&duty_o_ps"
echo "duty_d_ps       = $&duty_d_ps"
echo "skew_ps         = $&skew_ps"
echo "idle_e_mv       = $&idle_e_mv"
echo "idle_o_mv       = $&idle_o_mv"
echo "idle_d_swing    = $&idle_d_swing"
echo "wake_e          = $&wake_e"
echo "wake_o          = $&wake_o"
echo "power_uw        = $&power_uw"
.endc
.end
