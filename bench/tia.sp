* ---------------------------------------------------------------------------
* tia.sp  burst-mode TIA output model, 50 ohm source
* ---------------------------------------------------------------------------
* EMF carries the open-circuit waveform, centred at 0.35 V, from the bench.
.subckt tia EMF OUT
Rsource  EMF  OUT  50
.ends tia
