* an npn13g2 with three nets
.subckt short a b
X0 a b a npn13g2 nx=1
.ends short
