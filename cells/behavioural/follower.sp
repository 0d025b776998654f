* ---------------------------------------------------------------------------
* follower.sp  behavioural NMOS source follower
* ---------------------------------------------------------------------------
.subckt follower IN OUT VBN VDD VSS

* transfer from the tt DC sweep of the cell
Bshift  core  VSS  V = pwl(V(IN,VSS),
+                          0.10, 0.0029,  0.15, 0.0126,  0.20, 0.0347,
+                          0.25, 0.0682,  0.30, 0.1099,  0.35, 0.1558,
+                          0.40, 0.2033,  0.45, 0.2514,  0.50, 0.2996,
+                          0.55, 0.3479,  0.60, 0.3963)
+                    * 0.5*(1 + tanh(40*(V(VBN,VSS) - 0.15)))

* source impedance 1/gm
Rout    core  OUT  {400*rfac}
Cout    OUT   VSS  {2f*cfac}
.ends follower
