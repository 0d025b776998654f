* ---------------------------------------------------------------------------
* frontend.sp  pad, detectors, followers, subtractor and offset DAC
* ---------------------------------------------------------------------------
.subckt frontend PAD VTT PDRST PDHOLD HALF D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VBN VBP VDD VSS
xterm    PAD VTT VSS                                          term

* signal and detector taps
xsignal  PAD sig VBN VDD VSS                                  follower
xtop     PAD top PDRST PDHOLD HALF VTT VBN VBP VDD VSS        pkdet_top
xbottom  PAD bot PDRST PDHOLD HALF VTT VBN VBP VDD VSS        pkdet_bot
xtopbuf  top topb VBN VDD VSS                                 follower
xbotbuf  bot botb VBN VDD VSS                                 follower

* threshold subtraction and offset trim
xsub     sig topb botb OUTP OUTN VBN VBP VDD VSS              subtractor
xdac     D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VBN VBP VDD VSS    idac8
.ends frontend
