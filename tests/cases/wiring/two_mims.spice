* two_mims_named, capacitance only
.subckt case a t1 t2
X0 t2 a cap_cmim l=10u w=10u
X1 t1 a cap_cmim l=10u w=10u
Cw0 a 0 2.5f
.ends case
