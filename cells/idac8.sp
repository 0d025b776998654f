* ---------------------------------------------------------------------------
* idac8.sp  8-bit R-2R current-steering offset DAC
* ---------------------------------------------------------------------------
.subckt idac8 D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VBN VBP VDD VSS

* ===========================================================================
* Ladder supply
* ===========================================================================
Nsource  top   VBP   VDD   VDD  pmos_lvt  l=20n nfin=197  $ 0.78 mA at tt, 1.4 % under the tail at code 0 at ff

* ===========================================================================
* R-2R ladder
* ===========================================================================
* The leg ends x7..x0 and xterm must sit at one potential for the split to
* be exact. The steering devices below set that potential, so they are scaled
* with their leg current and run at one current density.
Rleg7    top   x7    {400*rfac}
Rser7    top   n6    {200*rfac}
Rleg6    n6    x6    {400*rfac}
Rser6    n6    n5    {200*rfac}
Rleg5    n5    x5    {400*rfac}
Rser5    n5    n4    {200*rfac}
Rleg4    n4    x4    {400*rfac}
Rser4    n4    n3    {200*rfac}
Rleg3    n3    x3    {400*rfac}
Rser3    n3    n2    {200*rfac}
Rleg2    n2    x2    {400*rfac}
Rser2    n2    n1    {200*rfac}
Rleg1    n1    x1    {400*rfac}
Rser1    n1    n0    {200*rfac}
Rleg0    n0    x0    {400*rfac}
Rterm    n0    xterm {400*rfac}

* ===========================================================================
* Steering pairs
* ===========================================================================
* Saturated rvt devices at 3 uA per fin hold every leg end near 0.39 V and
* isolate the ladder from the load voltages. They must stay saturated, so the
* outputs must not rise above about 0.32 V.
Nplus7   OUTP  minus7  x7    VDD  pmos_rvt  l=20n nfin=128  $ I/2 leg
Nminus7  OUTN  plus7   x7    VDD  pmos_rvt  l=20n nfin=128  $ I/2 leg
Nplus6   OUTP  minus6  x6    VDD  pmos_rvt  l=20n nfin=64   $ I/4 leg
Nminus6  OUTN  plus6   x6    VDD  pmos_rvt  l=20n nfin=64   $ I/4 leg
Nplus5   OUTP  minus5  x5    VDD  pmos_rvt  l=20n nfin=32   $ I/8 leg
Nminus5  OUTN  plus5   x5    VDD  pmos_rvt  l=20n nfin=32   $ I/8 leg
Nplus4   OUTP  minus4  x4    VDD  pmos_rvt  l=20n nfin=16   $ I/16 leg
Nminus4  OUTN  plus4   x4    VDD  pmos_rvt  l=20n nfin=16   $ I/16 leg
Nplus3   OUTP  minus3  x3    VDD  pmos_rvt  l=20n nfin=8    $ I/32 leg
Nminus3  OUTN  plus3   x3    VDD  pmos_rvt  l=20n nfin=8    $ I/32 leg
Nplus2   OUTP  minus2  x2    VDD  pmos_rvt  l=20n nfin=4    $ I/64 leg
Nminus2  OUTN  plus2   x2    VDD  pmos_rvt  l=20n nfin=4    $ I/64 leg
Nplus1   OUTP  minus1  x1    VDD  pmos_rvt  l=20n nfin=2    $ I/128 leg
Nminus1  OUTN  plus1   x1    VDD  pmos_rvt  l=20n nfin=2    $ I/128 leg
Nplus0   OUTP  minus0  x0    VDD  pmos_rvt  l=20n nfin=1    $ I/256 leg
Nminus0  OUTN  plus0   x0    VDD  pmos_rvt  l=20n nfin=1    $ I/256 leg
* The terminating leg's LSB lies on OUTP, so the range is -127 to +128 LSB
* about code 128. The upper codes reach less far at ff, where the pair is
* nearly fully steered and the tail current rises as the pad falls.
Nterm    OUTP  VSS     xterm VDD  pmos_rvt  l=20n nfin=1    $ terminating leg, exact null at 127

* ===========================================================================
* Gate drivers
* ===========================================================================
Ninvn7   minus7  D7      VSS  VSS  nmos_lvt  l=20n nfin=2   $ 128-fin gate, static trim
Ninvp7   minus7  D7      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn7   plus7   minus7  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp7   plus7   minus7  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn6   minus6  D6      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp6   minus6  D6      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn6   plus6   minus6  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp6   plus6   minus6  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn5   minus5  D5      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp5   minus5  D5      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn5   plus5   minus5  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp5   plus5   minus5  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn4   minus4  D4      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp4   minus4  D4      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn4   plus4   minus4  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp4   plus4   minus4  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn3   minus3  D3      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp3   minus3  D3      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn3   plus3   minus3  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp3   plus3   minus3  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn2   minus2  D2      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp2   minus2  D2      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn2   plus2   minus2  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp2   plus2   minus2  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn1   minus1  D1      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp1   minus1  D1      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn1   plus1   minus1  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp1   plus1   minus1  VDD  VDD  pmos_lvt  l=20n nfin=2

Ninvn0   minus0  D0      VSS  VSS  nmos_lvt  l=20n nfin=2   $ static trim, one size for all bits
Ninvp0   minus0  D0      VDD  VDD  pmos_lvt  l=20n nfin=2
Nbufn0   plus0   minus0  VSS  VSS  nmos_lvt  l=20n nfin=2   $ same load on both gates
Nbufp0   plus0   minus0  VDD  VDD  pmos_lvt  l=20n nfin=2
.ends idac8
