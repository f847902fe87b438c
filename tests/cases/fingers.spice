* Test case of nf.devices: known widths and finger counts, some from parameter expressions.
.subckt fingers_leaf A B VSS wu=5u
* 10 um in 1 finger: at the limit, not over it
XA A B VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
* 2 x wu = 20 um in 1 finger: 20 um a finger, over the limit
XB A B VSS VSS sg13_lv_pmos w={2*wu} l=0.13u
.ends fingers_leaf
.subckt fingers_top A B VSS
* 13 um a finger (39 um in 3); the leaf gets wu = 6 um from here
X1 A B VSS fingers_leaf wu=6u
XC A B VSS VSS sg13_lv_nmos w=39u l=0.5u ng=3
* a computed finger count: 25 um in ceil(25/10) = 3 fingers, 8.33 um each
XD A B VSS VSS sg13_lv_nmos w=25u l=0.5u ng={ceil(25/10)}
.ends fingers_top
