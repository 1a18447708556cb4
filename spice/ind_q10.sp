* Lumped on-chip inductor, Q of 10 at 2.45 GHz
* The kit has no inductor model. The series resistance is fixed at band centre, R = 2 pi f0 L / 10.
.subckt ind_q10 p n l=1n
L1 p mid {l}
R1 mid n {2*3.14159265*2.45e9*l/10}
.ends ind_q10
