* ---------------------------------------------------------------------------
* term.sp  50 ohm pad termination to VTT
* ---------------------------------------------------------------------------
.subckt term PAD VTT VSS
Rterm   PAD  VTT  {50*rfac}    $ matched to the 50 ohm channel
Cvtt    VTT  vtt_esr  {10p*cfac}  $ VTT decoupling, holds VTT while the pad sinks up to 4 mA
Resr    vtt_esr  VSS  {2*rfac}  $ damps the board inductance against the decoupling
.ends term
