* one HBT and one resistor, written for the density tests
.subckt rf_core a b gnd
X1 c b e gnd npn13g2 nx=1
X2 a c gnd rppd w=0.5u l=2u
.ends rf_core
