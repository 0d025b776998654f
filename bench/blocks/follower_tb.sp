follower block testbench
* ---------------------------------------------------------------------------
* follower_tb.sp  source follower transfer, bandwidth and power
* ---------------------------------------------------------------------------
.param vin=0.35
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.include ../../cells/follower.sp
.include ../../cells/subtractor.sp

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
Vdd     VDD     VSS     {vdd}
Vfol    VDDFOL  VSS     {vdd}
Vss     VSS     0       0
I1      VDD     vbn     20u
Nd      vbn     vbn     VSS    VSS   nmos_lvt  l=20n nfin=4
Np      vbp     vbp     VDD    VDD   pmos_lvt  l=20n nfin=4
I2      vbp     VSS     20u
Vidle   VDDIDLE VSS     {vdd}

* ---------------------------------------------------------------------------
* device under test and load
* ---------------------------------------------------------------------------
Vin     in      VSS     dc {vin} ac 1
Xdut    in      out     vbn    VDDFOL VSS  follower

* averaging resistor returns to a second follower held at dark
Vdark   dark    VSS     0.35
Xpeer   dark    peer    vbn    VDD    VSS  follower
Ravg    out     peer    {10k*rfac}

* next stage, the subtractor with its reference at the dark level
Xsub    out     peer    peer   subp   subn  vbn  vbp  VDD  VSS  subtractor
Cprobe  out     VSS     {0.15f*cfac}

* idle copy with VBN at VSS
Xidle   in      idleout VSS    VDDIDLE VSS follower
Nidle   VDD     idleout VDD    VDD   pmos_lvt  l=20n nfin=8

.control
* transfer and gain
dc Vin 0.10 0.60 0.005
let gain = deriv(v(out))
meas dc out_at_0p35   find v(out) at=0.35
meas dc gain_at_0p30  find gain   at=0.30
meas dc gain_at_0p35  find gain   at=0.35
meas dc gain_at_0p45  find gain   at=0.45
meas dc gain_min      min  gain   from=0.30 to=0.45
meas dc slope_min     min  gain   from=0.15 to=0.55

* bandwidth at dark and at the low end
op
let fol_power_uw    = -i(Vfol)*vdd*1e6
let idle_current_na = -i(Vidle)*1e9
print fol_power_uw idle_current_na
ac dec 40 100meg 2t
meas ac gain_dc  find vdb(out) at=100meg
meas ac gain_15g find vdb(out) at=15g
let level_3db = gain_dc - 3
meas ac bw_0p35  when vdb(out)=level_3db fall=1
alter Vin dc = 0.30
ac dec 40 100meg 2t
meas ac gain_dc_lo  find vdb(out) at=100meg
let level_3db_lo = gain_dc_lo - 3
meas ac bw_0p30  when vdb(out)=level_3db_lo fall=1
.endc
.end
