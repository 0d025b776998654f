* ---------------------------------------------------------------------------
* slicer.sp  behavioural clocked comparator with offset trim
* ---------------------------------------------------------------------------
.subckt slicer INP INN CK T4 T3 T2 T1 T0 Q QB VBN VBP VDD VSS

* input and clock load
Cinp    INP     VSS     {0.6f*cfac}
Cinn    INN     VSS     {0.6f*cfac}
Cck     CK      VSS     {0.3f*cfac}

* trim code, 3.4 mV a step, 16 = none
Bcode   code    0       V = 16*u(V(T4,VSS)-0.5*V(VDD,VSS)) + 8*u(V(T3,VSS)-0.5*V(VDD,VSS))
+                         + 4*u(V(T2,VSS)-0.5*V(VDD,VSS)) + 2*u(V(T1,VSS)-0.5*V(VDD,VSS))
+                         + u(V(T0,VSS)-0.5*V(VDD,VSS))
Bdecide decide  0       V = 0.5 + 0.5*tanh((V(INP,INN) + 3.4m*(V(code)-16)) / 1u)
Bclock  clock   0       V = V(CK,VSS) / max(V(VDD,VSS), 0.1)

* sample on rising CK
Aadc    [decide clock] [ddata dclock] slicer_adc
Aflop   ddata dclock NULL NULL dq dqb slicer_flop
Adac    [dq dqb] [aq aqb] slicer_dac

* rail-referred outputs
Bq      Q       VSS     V = V(aq)  * V(VDD,VSS)
Bqb     QB      VSS     V = V(aqb) * V(VDD,VSS)

* average supply current, about 20 uW at 5 GHz
Gsupply VDD     VSS     VDD VSS 38u

.model slicer_adc  adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model slicer_flop d_dff(clk_delay=45p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model slicer_dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p)
.ends slicer
