* a small cell for the MIM area count: one cap direct, two through a subcircuit, a computed side
.subckt mimunit A B c=1f
XC A B cap_cmim w=4u l=5u
.ends mimunit
.subckt mimcase P N
.param s=30
XC1 P N cap_cmim w=10u l=10u
XU1 P N mimunit
XU2 P N mimunit
XC2 P N cap_cmim w={sqrt(s)*1e-6} l={sqrt(s)*1e-6}
XM1 P N N N sg13_lv_nmos w=10u l=1u
.ends mimcase
