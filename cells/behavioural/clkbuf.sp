* ---------------------------------------------------------------------------
* clkbuf.sp  behavioural clock buffer with idle gating
* ---------------------------------------------------------------------------
.subckt clkbuf CKP CKN IDLE CKE CKO CKD VDD VSS

* input load
Cckp    CKP     VSS     {0.5f*cfac}
Cckn    CKN     VSS     {0.5f*cfac}

* differential threshold and idle level
Bphase  phase   0       V = 0.5 + 0.5*tanh(V(CKP,CKN) / 20m)
Bidle   gate    0       V = V(IDLE,VSS) / max(V(VDD,VSS), 0.1)

Aadc    [phase gate] [dphase dgate] clkbuf_adc
Aeven   [dphase ~dgate] deven clkbuf_and
Aodd    [~dphase ~dgate] dodd clkbuf_and
Adiv    dphase ddiv clkbuf_buffer
Adac    [deven dodd ddiv] [aeven aodd adiv] clkbuf_dac

* rail-referred outputs
Bcke    CKE     VSS     V = V(aeven) * V(VDD,VSS)
Bcko    CKO     VSS     V = V(aodd)  * V(VDD,VSS)
Bckd    CKD     VSS     V = V(adiv)  * V(VDD,VSS)

* average supply current, about 50 uW at 5 GHz
Gsupply VDD     VSS     VDD VSS 94u

.model clkbuf_adc    adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model clkbuf_and    d_and(rise_delay=20p fall_delay=20p input_load=1e-15)
.model clkbuf_buffer d_buffer(rise_delay=20p fall_delay=20p input_load=1e-15)
.model clkbuf_dac    dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=15p t_fall=15p)
.ends clkbuf
