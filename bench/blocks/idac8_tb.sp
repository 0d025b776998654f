idac8 block testbench
* ---------------------------------------------------------------------------
* idac8_tb.sp  Code sweep of idac8 on the subtractor loads
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.csparam supply={vdd}
.include ../../cells/subtractor.sp
.include ../../cells/idac8.sp

* ===========================================================================
* Supplies and bias
* ===========================================================================
Vsub     vddsub  0      {vdd}
Vdac     vdddac  0      {vdd}
Vnull    vddnull 0      {vdd}
I1       vddsub  vbn    20u
Nd       vbn     vbn    0       0       nmos_lvt  l=20n nfin=4
Np       vbp     vbp    vddsub  vddsub  pmos_lvt  l=20n nfin=4
I2       vbp     0      20u
* Fresh operating points at 256 codes fail now and then on the bias diode
* without a starting guess for the bias and output nodes.
.nodeset v(vbp)=0.34 v(vbn)=0.33 v(outp)=0.26 v(outn)=0.26

* ===========================================================================
* Code inputs
* ===========================================================================
Vd7      d7      0      0
Vd6      d6      0      0
Vd5      d5      0      0
Vd4      d4      0      0
Vd3      d3      0      0
Vd2      d2      0      0
Vd1      d1      0      0
Vd0      d0      0      0

* ===========================================================================
* DAC on the subtractor, inputs equal
* ===========================================================================
* Follower outputs at the dark level of the 1024-fin follower at tt, each
* through its 1/gm of about 400 ohm.
Vin      in      0      0.23
Rsig     in      sig    {400*rfac}
Rtop     in      top    {400*rfac}
Rbot     in      bot    {400*rfac}
Xsub     sig top bot outp outn vbn vbp vddsub 0 subtractor
Xdac     d7 d6 d5 d4 d3 d2 d1 d0 outp outn vbn vbp vdddac 0 idac8
Cloadp   outp    0      {3.15f*cfac}
Cloadn   outn    0      {3.15f*cfac}

* ===========================================================================
* DAC at the null
* ===========================================================================
* Both outputs held at the output CM, so the ladder legs end at one potential.
Xnull    d7 d6 d5 d4 d3 d2 d1 d0 nullp nulln vbn vbp vddnull 0 idac8
Vnullp   nullp   0      0.262
Vnulln   nulln   0      0.262

.control
* one operating point per code
setplot new
set results = $curplot
let diff  = vector(256)
let idiff = vector(256)
let vp    = vector(256)
let vn    = vector(256)
let pdac  = vector(256)
let codes = vector(256)
let k = 0
while k < 256
  let level = supply*floor(k/128)
  alter vd7 dc = $&level
  let level = supply*(floor(k/64) - 2*floor(k/128))
  alter vd6 dc = $&level
  let level = supply*(floor(k/32) - 2*floor(k/64))
  alter vd5 dc = $&level
  let level = supply*(floor(k/16) - 2*floor(k/32))
  alter vd4 dc = $&level
  let level = supply*(floor(k/8) - 2*floor(k/16))
  alter vd3 dc = $&level
  let level = supply*(floor(k/4) - 2*floor(k/8))
  alter vd2 dc = $&level
  let level = supply*(floor(k/2) - 2*floor(k/4))
  alter vd1 dc = $&level
  let level = supply*(k - 2*floor(k/2))
  alter vd0 dc = $&level
  op
  let pointdiff  = v(outp) - v(outn)
  let pointidiff = i(vnullp) - i(vnulln)
  let pointvp    = v(outp)
  let pointvn    = v(outn)
  let pointpower = -i(vdac) * v(vdddac)
  set opname = $curplot
  setplot $results
  let diff[k]  = {$opname}.pointdiff
  let idiff[k] = {$opname}.pointidiff
  let vp[k]    = {$opname}.pointvp
  let vn[k]    = {$opname}.pointvn
  let pdac[k]  = {$opname}.pointpower
  let codes[k] = k
  let k = k + 1
end

* open loop on the subtractor
let step   = (diff[255] - diff[0]) / 255
let inl    = (diff - diff[0] - step*codes) / step
let dnl    = (diff[1,255] - diff[0,254]) / step - 1
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let offset = diff[128]
let fsneg  = diff[0]
let fspos  = diff[255]
let midstep = diff[129] - diff[128]
let cmmid  = (vp[128] + vn[128]) / 2
let pmid   = pdac[128]

* current output at the null
let istep  = (idiff[255] - idiff[0]) / 255
let inlnull = vecmax(abs((idiff - idiff[0] - istep*codes) / istep))
let dnlnull = vecmax(abs((idiff[1,255] - idiff[0,254]) / istep - 1))
let ioffset = idiff[128] / istep

echo "open loop on the subtractor, inputs equal"
print step midstep fsneg fspos offset dnlmax inlmax cmmid pmid
echo "at the null, outputs held equal (LSB)"
print istep dnlnull inlnull ioffset
.endc
.end
