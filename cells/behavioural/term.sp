* ---------------------------------------------------------------------------
* term.sp  term view for fast runs, same as schematic
* ---------------------------------------------------------------------------
.subckt term PAD VTT VSS
Rterm   PAD  VTT  {50*rfac}    $ matched to the 50 ohm channel
Cvtt    VTT  VSS  {2p*cfac}    $ VTT decoupling, 20 ps time constant with 10 ohm board source
.ends term
