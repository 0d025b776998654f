* ---------------------------------------------------------------------------
* lane.sp  receiver lane from pad to demux words
* ---------------------------------------------------------------------------
.subckt lane PAD VTT CKP CKN IBIAS POR PDRSTREQ PDHOLDREQ SLIP IDLE HALF
+ D7 D6 D5 D4 D3 D2 D1 D0 TE4 TE3 TE2 TE1 TE0 TO4 TO3 TO2 TO1 TO0
+ DE7 DE6 DE5 DE4 DE3 DE2 DE1 DE0 DO7 DO6 DO5 DO4 DO3 DO2 DO1 DO0 WCLK VDD VSS
xbias    IBIAS IDLE VBN VBP VDD VSS                           bias

* threshold path
xfe      PAD VTT pdrst pdhold HALF D7 D6 D5 D4 D3 D2 D1 D0 subp subn VBN VBP VDD VSS  frontend

* gain
xctle    subp subn ctlp ctln VBN VBP VDD VSS                  ctle
xlim     ctlp ctln limp limn IDLE VBN VBP VDD VSS             limamp

* clocks
xclk     CKP CKN IDLE cke cko ckd VDD VSS                     clkbuf
xdiv     ckd POR PDRSTREQ PDHOLDREQ SLIP WCLK ldck pdrst pdhold VDD VSS  clkdiv

* even and odd decisions
xeven    limp limn cke TE4 TE3 TE2 TE1 TE0 qe qeb VBN VBP VDD VSS  slicer
xodd     limp limn cko TO4 TO3 TO2 TO1 TO0 qo qob VBN VBP VDD VSS  slicer
xdeven   qe cke ldck DE7 DE6 DE5 DE4 DE3 DE2 DE1 DE0 VDD VSS  demux8
xdodd    qo cko ldck DO7 DO6 DO5 DO4 DO3 DO2 DO1 DO0 VDD VSS  demux8
.ends lane
