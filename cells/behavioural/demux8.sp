* ---------------------------------------------------------------------------
* demux8.sp  behavioural 1:8 deserializer with word load
* ---------------------------------------------------------------------------
.subckt demux8 D CK LDCK Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* ---- input bridges ---------------------------------------------------------
Ain   [D CK LDCK] [data clock load]  demux8_adc

* ---- shift register on CK falling ------------------------------------------
Ackb  clock ckb                     demux8_inv
Ash0  data  ckb    NULL NULL s0 NULL   demux8_ff
Ash1  s0    ckb    NULL NULL s1 NULL   demux8_ff
Ash2  s1    ckb    NULL NULL s2 NULL   demux8_ff
Ash3  s2    ckb    NULL NULL s3 NULL   demux8_ff
Ash4  s3    ckb    NULL NULL s4 NULL   demux8_ff
Ash5  s4    ckb    NULL NULL s5 NULL   demux8_ff
Ash6  s5    ckb    NULL NULL s6 NULL   demux8_ff
Ash7  s6    ckb    NULL NULL s7 NULL   demux8_ff

* ---- load strobe on CK rising ----------------------------------------------
Ackp  ckb   ckp                     demux8_inv
Async load  ckp    NULL NULL strobe NULL demux8_ff

* ---- output register -------------------------------------------------------
Aout0 s7    strobe NULL NULL w0 NULL   demux8_ff
Aout1 s6    strobe NULL NULL w1 NULL   demux8_ff
Aout2 s5    strobe NULL NULL w2 NULL   demux8_ff
Aout3 s4    strobe NULL NULL w3 NULL   demux8_ff
Aout4 s3    strobe NULL NULL w4 NULL   demux8_ff
Aout5 s2    strobe NULL NULL w5 NULL   demux8_ff
Aout6 s1    strobe NULL NULL w6 NULL   demux8_ff
Aout7 s0    strobe NULL NULL w7 NULL   demux8_ff

* ---- output drivers --------------------------------------------------------
Adac  [w7 w6 w5 w4 w3 w2 w1 w0] [u7 u6 u5 u4 u3 u2 u1 u0] demux8_dac
Bq7   Q7 VSS  V = V(VDD,VSS)*V(u7)
Bq6   Q6 VSS  V = V(VDD,VSS)*V(u6)
Bq5   Q5 VSS  V = V(VDD,VSS)*V(u5)
Bq4   Q4 VSS  V = V(VDD,VSS)*V(u4)
Bq3   Q3 VSS  V = V(VDD,VSS)*V(u3)
Bq2   Q2 VSS  V = V(VDD,VSS)*V(u2)
Bq1   Q1 VSS  V = V(VDD,VSS)*V(u1)
Bq0   Q0 VSS  V = V(VDD,VSS)*V(u0)

* ---- models ----------------------------------------------------------------
.model demux8_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model demux8_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+                            t_rise=12p t_fall=12p)
.model demux8_inv d_inverter(rise_delay=8p fall_delay=8p input_load=1f)
.model demux8_ff  d_dff(clk_delay=25p set_delay=25p reset_delay=25p ic=0
+                       rise_delay=1p fall_delay=1p data_load=1f clk_load=1f
+                       set_load=1f reset_load=1f)

.ends demux8
