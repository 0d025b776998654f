* ---------------------------------------------------------------------------
* bias.sp  IBIAS mirror for VBN and VBP with idle clamp
* ---------------------------------------------------------------------------
.subckt bias IBIAS IDLE VBN VBP VDD VSS

* idle inverter
Ninvn    awake     IDLE     VSS       VSS  nmos_lvt  l=20n  nfin=2    $ drives four switch gates
Ninvp    awake     IDLE     VDD       VDD  pmos_lvt  l=20n  nfin=3    $ balances Ninvn

* reference stacks
* Internal mirrors are two-device stacks to cut their drain sensitivity at the
* slow corner. The line diodes stay single devices because the tails expect
* the gate voltage of a single device at 5 uA a fin.
Nrefn1   IBIAS     IBIAS    nrefmid   VSS  nmos_lvt  l=20n  nfin=8    $ 20 uA, stacked diode
Nrefn2   nrefmid   IBIAS    VSS       VSS  nmos_lvt  l=20n  nfin=8    $ lower half of stack
Nmirp1   vbp_ref   IBIAS    nmirmid   VSS  nmos_lvt  l=20n  nfin=8    $ 20 uA copy of Nrefn1
Nmirp2   nmirmid   IBIAS    VSS       VSS  nmos_lvt  l=20n  nfin=8    $ copy of Nrefn2
Nrefp1   vbp_ref   vbp_ref  nrefpmid  VDD  pmos_lvt  l=20n  nfin=8    $ 20 uA, stacked diode
Nrefp2   nrefpmid  vbp_ref  VDD       VDD  pmos_lvt  l=20n  nfin=8    $ upper half of stack

* VBN line driver
Nfeedn1  vbn_feed  vbp_ref  nfeednmid VDD  pmos_lvt  l=20n  nfin=32   $ 80 uA, four times Nrefp1
Nfeedn2  nfeednmid vbp_ref  VDD       VDD  pmos_lvt  l=20n  nfin=32   $ four times Nrefp2
Npassn1  vbn_feed  awake    VBN       VSS  nmos_lvt  l=20n  nfin=48   $ 13 mV drop at 80 uA
Npassn2  VBN       IDLE     vbn_feed  VDD  pmos_lvt  l=20n  nfin=48   $ pairs with Npassn1
Nlinen   VBN       VBN      VSS       VSS  nmos_lvt  l=20n  nfin=16   $ 5 uA a fin as the tails, 4x gm
Nclampn  VBN       IDLE     VSS       VSS  nmos_lvt  l=20n  nfin=4    $ idle pull-down, leaks little

* VBP line driver
Nfeedp1  vbp_feed  IBIAS    nfeedpmid VSS  nmos_lvt  l=20n  nfin=32   $ 80 uA, four times Nrefn1
Nfeedp2  nfeedpmid IBIAS    VSS       VSS  nmos_lvt  l=20n  nfin=32   $ four times Nrefn2
Npassp1  vbp_feed  awake    VBP       VSS  nmos_lvt  l=20n  nfin=48   $ 13 mV drop at 80 uA
Npassp2  VBP       IDLE     vbp_feed  VDD  pmos_lvt  l=20n  nfin=48   $ pairs with Npassp1
Nlinep   VBP       VBP      VDD       VDD  pmos_lvt  l=20n  nfin=16   $ 5 uA a fin as the tails, 4x gm
Nclampp  VBP       awake    VDD       VDD  pmos_lvt  l=20n  nfin=4    $ idle pull-up, leaks little

* line decoupling
Cvbn     VBN       VSS      {100f*cfac}                                $ holds VBN against clock kick-back
Cvbp     VBP       VDD      {100f*cfac}                                $ holds VBP against clock kick-back

.ends bias
