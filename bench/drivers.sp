* ---------------------------------------------------------------------------
* drivers.sp  bench-side CMOS drivers and request flop
* ---------------------------------------------------------------------------
* These stand for the logic's output stage, on their own supply VDDB, so the
* lane's supply current leaves them out.
*
* Each inner net carries 0.6 fF of wire. With only their devices' own 0.1 to
* 0.2 fF the flop's nets switch rail to rail within one 4 ps time step at ff
* and -40 C, and the lane's transient stopped there (timestep too small). The
* lane's own 0.15 fF wire load on these nets still stopped, 0.45 fF ran.

.subckt bench_inv IN OUT VDDB VSS
Np  OUT  IN  VDDB  VDDB  pmos_lvt  l=20n  nfin=3
Nn  OUT  IN  VSS   VSS   nmos_lvt  l=20n  nfin=2
.ends bench_inv

.subckt bench_buffer IN OUT VDDB VSS
x1      IN   mid  VDDB  VSS  bench_inv
x2      mid  OUT  VDDB  VSS  bench_inv
Cmid    mid  VSS  {0.6f*cfac}
.ends bench_buffer

.subckt bench_tgate A B ON OFF VDDB VSS
Nn  A  ON   B  VSS   nmos_lvt  l=20n  nfin=2
Np  A  OFF  B  VDDB  pmos_lvt  l=20n  nfin=2
.ends bench_tgate

* rising-edge flop, registered like the logic's outputs
.subckt bench_dff D CK Q VDDB VSS
xckb    CK    ckb   VDDB  VSS  bench_inv
xck     ckb   ckd   VDDB  VSS  bench_inv

* master, open while CK is low
xta     D     m1    ckb   ckd   VDDB  VSS  bench_tgate
xm1     m1    m2    VDDB  VSS  bench_inv
xm2     m2    m3    VDDB  VSS  bench_inv
xtb     m3    m1    ckd   ckb   VDDB  VSS  bench_tgate

* slave, open while CK is high
xtc     m2    s1    ckd   ckb   VDDB  VSS  bench_tgate
xs1     s1    s2    VDDB  VSS  bench_inv
xs2     s2    s3    VDDB  VSS  bench_inv
xtd     s3    s1    ckb   ckd   VDDB  VSS  bench_tgate
xout    s2    Q     VDDB  VSS  bench_buffer

* wire of each inner net
Cckb    ckb   VSS   {0.6f*cfac}
Cckd    ckd   VSS   {0.6f*cfac}
Cm1     m1    VSS   {0.6f*cfac}
Cm2     m2    VSS   {0.6f*cfac}
Cm3     m3    VSS   {0.6f*cfac}
Cs1     s1    VSS   {0.6f*cfac}
Cs2     s2    VSS   {0.6f*cfac}
Cs3     s3    VSS   {0.6f*cfac}
.ends bench_dff
