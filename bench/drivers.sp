* ---------------------------------------------------------------------------
* drivers.sp  bench-side CMOS drivers and request flop
* ---------------------------------------------------------------------------
* These stand for the logic's output stage, on their own supply VDDB, so the
* lane's supply current leaves them out.

.subckt bench_inv IN OUT VDDB VSS
Np  OUT  IN  VDDB  VDDB  pmos_lvt  l=20n  nfin=3
Nn  OUT  IN  VSS   VSS   nmos_lvt  l=20n  nfin=2
.ends bench_inv

.subckt bench_buffer IN OUT VDDB VSS
x1  IN   mid  VDDB  VSS  bench_inv
x2  mid  OUT  VDDB  VSS  bench_inv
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
.ends bench_dff
