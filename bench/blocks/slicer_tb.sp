slicer block testbench
* ---------------------------------------------------------------------------
* slicer_tb.sp  offset, trim, resolution, clk-to-Q and power of slicer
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
Vslice  vslice  0       {vdd}
I1      vdd     vbn     20u
Nd      vbn     vbn     0       0       nmos_lvt  l=20n nfin=4

* ===========================================================================
* Clock through clkbuf
* ===========================================================================
Vckp    ckpsrc  0       pulse(0 {vdd} 50p 20p 20p 80p 200p)
Vckn    cknsrc  0       pulse({vdd} 0 50p 20p 20p 80p 200p)
Rckp    ckpsrc  ckp     {50*rfac}
Rckn    cknsrc  ckn     {50*rfac}
Xclock  ckp     ckn     0       cke     cko     ckd     vdd     0       clkbuf
Cdmxe   cke     0       {4f*cfac}
Cdmxo   cko     0       {8f*cfac}
Cdiv    ckd     0       {3f*cfac}

* ===========================================================================
* Inputs from resistive sources
* ===========================================================================
* The step source toggles between samples and stays at zero during the offset search.
Vpdc    inpdc   0       0.25
Vpstep  inpsrc  inpdc   pulse(0 0 183p 20p 20p 180p 400p)
Rinp    inpsrc  inp     {1k*rfac}
Vndc    inndc   0       0.25
Vnstep  innsrc  inndc   pulse(0 0 183p 20p 20p 180p 400p)
Rinn    innsrc  inn     {1k*rfac}

* trim code
Vt4     t4      0       {vdd}
Vt3     t3      0       0
Vt2     t2      0       0
Vt1     t1      0       0
Vt0     t0      0       0

* ===========================================================================
* Slicer and load
* ===========================================================================
Xslicer inp     inn     cke     t4      t3      t2      t1      t0      q       qb
+       vbn     0       vslice  0       slicer
Cdmx    q       0       {3f*cfac}
Cprobe1 qb      0       {0.15f*cfac}
Cprobe2 inp     0       {0.15f*cfac}
Cprobe3 inn     0       {0.15f*cfac}

* The operating point fails to converge without a shunt on the high-impedance trim stacks
.options rshunt=1e10
.tran 0.5p 0.85n

.control
set noaskquit
let mid = supply/2

* ---------------------------------------------------------------------------
* Offset search and trim
* ---------------------------------------------------------------------------
* Each point runs four cycles from rest at a fixed input and reads Q before the fifth edge.
* Eight halvings of a 64 mV window at code 16, and nine of a 256 mV window at the other codes, give
* 0.25 mV and 0.5 mV.
foreach code 16 0 8 24 31
  let bit4 = floor($code/16) % 2
  let bit3 = floor($code/8) % 2
  let bit2 = floor($code/4) % 2
  let bit1 = floor($code/2) % 2
  let bit0 = $code % 2
  alter vt4 dc = supply*bit4
  alter vt3 dc = supply*bit3
  alter vt2 dc = supply*bit2
  alter vt1 dc = supply*bit1
  alter vt0 dc = supply*bit0
  if $code = 16
    set low = -0.032
    set high = 0.032
    set steps = 8
  else
    set low = -0.128
    set high = 0.128
    set steps = 9
  end
  set step = 0
  while $step < $steps
    let middle = ($low + $high)/2
    set mid = "$&middle"
    alter vpdc dc = 0.25 + $mid/2
    alter vndc dc = 0.25 - $mid/2
    run
    meas tran qend find v(q) at=0.843n
    if qend > mid
      set high = "$mid"
    else
      set low = "$mid"
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let trip = 1000*($low + $high)/2
  set trip$code = "$&trip"
end
let offset_mv = $trip16
let trim_code0_mv = $trip16 - $trip0
let trim_code8_mv = $trip16 - $trip8
let trim_code24_mv = $trip16 - $trip24
let trim_code31_mv = $trip16 - $trip31
let trim_step_mv = ($trip0 - $trip31)/31
set offset_mv = "$&offset_mv"
set trim_code0_mv = "$&trim_code0_mv"
set trim_code8_mv = "$&trim_code8_mv"
set trim_code24_mv = "$&trim_code24_mv"
set trim_code31_mv = "$&trim_code31_mv"
set trim_step_mv = "$&trim_step_mv"

* ---------------------------------------------------------------------------
* Resolution, clk-to-Q and power
* ---------------------------------------------------------------------------
* The input steps between plus and minus 5 mV around the trip point found above, half a
* period after each sampling edge, for ten cycles at code 16.
alter vt4 dc = supply
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vpdc dc = 0.25 + $trip16/2000
alter vndc dc = 0.25 - $trip16/2000
alter @vpstep[pulse] = [ 0.0025 -0.0025 183p 20p 20p 180p 400p ]
alter @vnstep[pulse] = [ -0.0025 0.0025 183p 20p 20p 180p 400p ]
tran 0.5p 2.3n
let errors = 0
let cycle = 0
while cycle < 10
  let tsample = 0.243n + cycle*0.2n
  meas tran qsample find v(q) at=$&tsample
  let expected = (cycle + 1) % 2
  if (qsample > mid) ne expected
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
meas tran clk_to_q_rise trig v(cke) val=$&mid rise=3 targ v(q) val=$&mid rise=2
meas tran clk_to_q_fall trig v(cke) val=$&mid rise=4 targ v(q) val=$&mid fall=2
meas tran islice avg i(vslice) from=0.4n to=2.0n
let clk_to_q_rise_ps = 1e12*clk_to_q_rise
let clk_to_q_fall_ps = 1e12*clk_to_q_fall
let power_uw = -1e6*supply*islice

echo "offset_mv         = $offset_mv"
echo "trim_code0_mv     = $trim_code0_mv"
echo "trim_code8_mv     = $trim_code8_mv"
echo "trim_code24_mv    = $trim_code24_mv"
echo "trim_code31_mv    = $trim_code31_mv"
echo "trim_step_mv      = $trim_step_mv"
echo "errors_5mv        = $&errors"
echo "clk_to_q_rise_ps  = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps  = $&clk_to_q_fall_ps"
echo "power_uw          = $&power_uw"
.endc
.end
