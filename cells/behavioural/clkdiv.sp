* ---------------------------------------------------------------------------
* clkdiv.sp  behavioural divide-by-8 with detector window decode
* ---------------------------------------------------------------------------
.subckt clkdiv CK POR PDRSTREQ PDHOLDREQ SLIP WCLK LDCK PDRST PDHOLD VDD VSS

* ---- input bridges --------------------------------------------------------
Ain   [CK POR PDRSTREQ PDHOLDREQ SLIP] [clock reset rstreq holdreq slipreq] clkdiv_adc

* ---- reset retiming -------------------------------------------------------
Apor  reset    clock NULL NULL porsync porsyncb  clkdiv_ff

* ---- Johnson counter with one-count swallow -------------------------------
Aenb  swallow                   enable    clkdiv_inv
Anx0  [enable j3b]              next0     clkdiv_and
Aseed [j2 j3b]                  seed      clkdiv_or
Anx1  [enable j0 seed]          next1     clkdiv_and
Anx2  [enable j1]               next2     clkdiv_and
Anx3  [enable j2]               next3     clkdiv_and
Ahd0  [swallow j0]              keep0     clkdiv_and
Ahd1  [swallow j1]              keep1     clkdiv_and
Ahd2  [swallow j2]              keep2     clkdiv_and
Ahd3  [swallow j3]              keep3     clkdiv_and
Amx0  [next0 keep0]             mux0      clkdiv_or
Amx1  [next1 keep1]             mux1      clkdiv_or
Amx2  [next2 keep2]             mux2      clkdiv_or
Amx3  [next3 keep3]             mux3      clkdiv_or
Ard0  [mux0 porsyncb]           dj0       clkdiv_and
Ard1  [mux1 porsyncb]           dj1       clkdiv_and
Ard2  [mux2 porsyncb]           dj2       clkdiv_and
Ard3  [mux3 porsyncb]           dj3       clkdiv_and
Aj0   dj0      clock NULL NULL j0 j0b            clkdiv_ff
Aj1   dj1      clock NULL NULL j1 j1b            clkdiv_ff
Aj2   dj2      clock NULL NULL j2 j2b            clkdiv_ff
Aj3   dj3      clock NULL NULL j3 j3b            clkdiv_ff

* ---- slip request, sampled in phase 3 -------------------------------------
Aslp  [slipreq j2 j3b porsyncb] dswallow  clkdiv_and
Aswl  dswallow clock NULL NULL swallow NULL      clkdiv_ff

* ---- reset window, phases 1 to 6 ------------------------------------------
Awin  [j3b j1]                  early     clkdiv_or
Arst  [rstreq early porsyncb]   drst      clkdiv_and
Adrs  drst     clock NULL NULL rst NULL          clkdiv_ff

* ---- hold latch, set in phase 0 -------------------------------------------
Aset  [holdreq j0b j3b]         sethold   clkdiv_and
Ax    [sethold hold]            holdb     clkdiv_nor
Ahld  [rst porsync holdb]       hold      clkdiv_nor

* ---- output drivers -------------------------------------------------------
Adac   [j3b j2 rst hold] [uwclk uldck urst uhold]  clkdiv_dac
Bwclk  WCLK   VSS  V = V(VDD,VSS)*V(uwclk)
Bldck  LDCK   VSS  V = V(VDD,VSS)*V(uldck)
Bpdrst PDRST  VSS  V = V(VDD,VSS)*V(urst)
Bpdhld PDHOLD VSS  V = V(VDD,VSS)*V(uhold)

* ---- models ---------------------------------------------------------------
.model clkdiv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model clkdiv_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+                            t_rise=12p t_fall=12p)
.model clkdiv_inv d_inverter(rise_delay=8p  fall_delay=8p  input_load=1f)
.model clkdiv_and d_and(rise_delay=10p      fall_delay=10p input_load=1f)
.model clkdiv_or  d_or(rise_delay=10p       fall_delay=10p input_load=1f)
.model clkdiv_nor d_nor(rise_delay=10p      fall_delay=10p input_load=1f)
.model clkdiv_ff  d_dff(clk_delay=35p set_delay=35p reset_delay=35p ic=0
+                       rise_delay=1p fall_delay=1p data_load=1f clk_load=1f
+                       set_load=1f reset_load=1f)

.ends clkdiv
