* ---------------------------------------------------------------------------
* follower.sp  NMOS source follower for signal and detector taps
* ---------------------------------------------------------------------------
.subckt follower IN OUT VBN VDD VSS
Nsf     VDD     IN      OUT    VSS   nmos_slvt l=20n nfin=1024 $ weak inversion, low vgs keeps the sink out of triode
Nsink   OUT     VBN     VSS    VSS   nmos_lvt  l=20n nfin=16  $ 80 uA, gm 2.4 mS for bandwidth
.ends follower
