bias block testbench
* ---------------------------------------------------------------------------
* bias_tb.sp  bias levels, mirror current, idle and wake
* ---------------------------------------------------------------------------
* corner header, written into the run folder by hohen_burst.testbench
.include header.sp
.include ../../cells/bias.sp

* supplies
Vsupply  vdd            0       {vdd}
Vbias    vdd            vddb    0

* reference current and idle control
Iref     vdd            ibias   20u
Vidle    idle           0       dc 0 pwl(0 0 0.5n 0 0.52n {vdd} 2n {vdd} 2.02n 0)

* device under test
Xbias    ibias  idle  vbn  vbp  vddb  0  bias

* tail gates of the lane
* Lumped stand-ins for the tails on each line (CTLE, limamp, subtractor,
* slicers on VBP, followers and detectors on VBN).
Ntailp   tailp_drain    vbp     vdd  vdd  pmos_lvt  l=20n  nfin=1000
Vtailp   tailp_drain    0       0.5
Ntailn   tailn_drain    vbn     0    0    nmos_lvt  l=20n  nfin=200
Vtailn   tailn_drain    0       0.35

* 5-fin mirrors at 0.35 V drain
Nmirn    mirrorn_drain  vbn     0    0    nmos_lvt  l=20n  nfin=5
Vmirn    mirrorn_drain  0       0.35
Nmirp    mirrorp_drain  vbp     vdd  vdd  pmos_lvt  l=20n  nfin=5
Vmirp    mirrorp_drain  0       0.35

* 5-fin mirrors on ideal diodes
Nmirni   idealn_drain   idealn  0    0    nmos_lvt  l=20n  nfin=5
Vmirni   idealn_drain   0       0.35
Nmirpi   idealp_drain   idealp  vdd  vdd  pmos_lvt  l=20n  nfin=5
Vmirpi   idealp_drain   0       0.35

* ideal reference diodes
Iidealn  vdd            idealn  20u
Nidealn  idealn         idealn  0    0    nmos_lvt  l=20n  nfin=4
Iidealp  idealp         0       20u
Nidealp  idealp         idealp  vdd  vdd  pmos_lvt  l=20n  nfin=4

* clock kick-back
* A 5 GHz rail-to-rail clock couples 0.5 fF into each line, which stands for
* the drain overlap of the slicer tails. It starts at 3.5 ns to keep the wake
* measurement clean.
Vclock   clock          0       pulse(0 {vdd} 3.5n 20p 20p 80p 200p)
Ckickn   clock          vbn     {0.5f*cfac}
Ckickp   clock          vbp     {0.5f*cfac}

* probe load
Cprobep  vbp            0       {0.15f*cfac}
Cproben  vbn            0       {0.15f*cfac}

.control
set noaskquit
op
let vbn_error_mv = (v(vbn)-v(idealn))*1e3
let vbp_error_mv = (v(vbp)-v(idealp))*1e3
let mirror_n_ua = -i(Vmirn)*1e6
let mirror_p_ua = i(Vmirp)*1e6
let mirror_n_error_pct = (i(Vmirn)/i(Vmirni)-1)*100
let mirror_p_error_pct = (i(Vmirp)/i(Vmirpi)-1)*100
let power_mw = abs(i(Vbias))*vdd*1e3
let power_total_mw = power_mw + 20e-3*vdd
let pass_drop_mv = (v(xbias.vbn_feed)-v(vbn))*1e3
print v(vbn) v(vbp) pass_drop_mv vbn_error_mv vbp_error_mv mirror_n_ua mirror_p_ua mirror_n_error_pct mirror_p_error_pct power_mw power_total_mw

tran 0.5p 5n
meas tran vbn_idle   find v(vbn) at=1.9n
meas tran vbp_idle   find v(vbp) at=1.9n
meas tran ibias_idle find i(Vbias) at=1.9n
meas tran vbn_final  avg v(vbn) from=4n to=5n
meas tran vbp_final  avg v(vbp) from=4n to=5n
meas tran vbn_ripple pp  v(vbn) from=4n to=5n
meas tran vbp_ripple pp  v(vbp) from=4n to=5n
let vbn_band = vbn_final-2e-3
let vbp_band = vbp_final+2e-3
meas tran t_vbn when v(vbn)=$&vbn_band rise=1 from=2n
meas tran t_vbp when v(vbp)=$&vbp_band fall=1 from=2n
let wake_vbn_ps = (t_vbn-2.01n)*1e12
let wake_vbp_ps = (t_vbp-2.01n)*1e12
let idle_power_mw = abs(ibias_idle)*v(vdd)[0]*1e3
print wake_vbn_ps wake_vbp_ps idle_power_mw
.endc

.end
