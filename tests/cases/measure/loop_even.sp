two inverting transconductor stages in a ring, positive feedback

* STAND-IN MOS
* A pure transconductor with gate capacitance under the kit's MOS name, so the loop is known exactly.
.subckt sg13_lv_nmos d g s b gm=1m cg=10f
gmain d s g s {gm}
cgate g s {cg}
.ends

* LOOP
.subckt ring n2 vss
xm1 n1 n2 vss vss sg13_lv_nmos gm=2m cg=20f
r1 n1 vss 10k
c1 n1 vss 30p
xm2 n2 n1 vss vss
+ sg13_lv_nmos gm=1m cg=20f
r2 n2 vss 5k
c2 n2 vss 300f
.ends

xloop a 0 ring
