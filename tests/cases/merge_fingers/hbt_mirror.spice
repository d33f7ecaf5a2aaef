* npn13g2 mirror between dummies, written for the dummy tests in the form Magic writes
.subckt hbt_mirror vcc gnd ref out
X0 gnd gnd gnd gnd npn13g2 nx=1
X1 ref ref gnd gnd npn13g2 nx=1
X2 gnd gnd gnd gnd npn13g2 nx=1
X3 out ref gnd gnd npn13g2 nx=1
X4 vcc vcc vcc vcc npn13g2 nx=1
C0 ref gnd 5f
.ends hbt_mirror
