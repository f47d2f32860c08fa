* one thick-oxide NMOS, written for the density tests
.subckt case d g s gnd
X1 d g s gnd sg13_hv_nmos w=4u l=0.5u
.ends case
