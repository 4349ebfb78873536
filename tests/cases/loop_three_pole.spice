* Three-pole loop of ideal transconductors, broken at pgate by the stability method
.subckt three_pole vss params: gm1=100u gm2=100u gm3=100u r=100k c1=1n c2=0.5p c3=10f
* G1 drives pgate and inverts, so the loop gain is gm1 gm2 gm3 r^3 at DC
G1 pgate vss n2 vss {gm1}
R1 pgate vss {r}
C1 pgate vss {c1}
G2 vss n1 pgate vss {gm2}
R2 n1 vss {r}
C2 n1 vss {c2}
G3 vss n2 n1 vss {gm3}
R3 n2 vss {r}
C3 n2 vss {c3}
.ends three_pole
