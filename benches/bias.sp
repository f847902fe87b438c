* nf_bias and nf_mirror alone: the bias current and each block's copy at 1.14, 1.2 and 1.26 V
*
* Run by design/bias.py (`make bias CORNER=tt|ss_cold|ff_hot`), which puts the corner's model
* header and the cells before this body. Each output is loaded as its block loads it: IB1, IB3 and
* IBO sink from a PMOS diode at VDD (the blocks' MPB: 4 fingers of 10 um x 0.5 um), IB2 sources
* into an NMOS diode (nf_bq2's: 4 fingers of 10 um x 2 um). Zero-volt sources read the currents.
* Printed: each current at each supply (uA), its shift from 1.2 V at the ends (%), the pins'
* levels and the two blocks' supply current at 1.2 V.
vdd vdd 0 1.2
xb vdd 0 irefb nf_bias
vir iref irefb 0
xm vdd 0 iref ib1x ib2x ib3x ibox nf_mirror
v1 ib1 ib1x 0
v3 ib3 ib3x 0
vo ibo ibox 0
v2 ib2x ib2 0
xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xlo ibo ibo vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xl2 ib2 ib2 0 0 sg13_lv_nmos w=40u l=2u ng=4
.control
set num_threads=1
alter vdd dc=1.14
op
alter vdd dc=1.26
op
alter vdd dc=1.2
op
* plots op1, op2, op3: 1.14, 1.26, 1.2 V
let k = 1e6
let iref_lo = op1.vir#branch*k
let ib1_lo = op1.v1#branch*k
let ib2_lo = op1.v2#branch*k
let ib3_lo = op1.v3#branch*k
let ibo_lo = op1.vo#branch*k
let iref_hi = op2.vir#branch*k
let ib1_hi = op2.v1#branch*k
let ib2_hi = op2.v2#branch*k
let ib3_hi = op2.v3#branch*k
let ibo_hi = op2.vo#branch*k
* the last op is at 1.2 V
let iref_ua = i(vir)*k
let ib1_ua = i(v1)*k
let ib2_ua = i(v2)*k
let ib3_ua = i(v3)*k
let ibo_ua = i(vo)*k
let iref_supply_lo_pct = 100*(iref_lo/iref_ua - 1)
let iref_supply_hi_pct = 100*(iref_hi/iref_ua - 1)
let ib1_supply_lo_pct = 100*(ib1_lo/ib1_ua - 1)
let ib1_supply_hi_pct = 100*(ib1_hi/ib1_ua - 1)
let ib2_supply_lo_pct = 100*(ib2_lo/ib2_ua - 1)
let ib2_supply_hi_pct = 100*(ib2_hi/ib2_ua - 1)
let ib3_supply_lo_pct = 100*(ib3_lo/ib3_ua - 1)
let ib3_supply_hi_pct = 100*(ib3_hi/ib3_ua - 1)
let ibo_supply_lo_pct = 100*(ibo_lo/ibo_ua - 1)
let ibo_supply_hi_pct = 100*(ibo_hi/ibo_ua - 1)
let ib1_over_iref = ib1_ua / iref_ua
let ib2_over_iref = ib2_ua / iref_ua
let v_ib1 = v(ib1)
let v_ib2 = v(ib2)
let v_iref = v(iref)
let v_nr = v(xb.nr)
let supply_ua = -i(vdd)*k
print iref_ua ib1_ua ib2_ua ib3_ua ibo_ua
print iref_supply_lo_pct iref_supply_hi_pct ib1_supply_lo_pct ib1_supply_hi_pct
print ib2_supply_lo_pct ib2_supply_hi_pct ib3_supply_lo_pct ib3_supply_hi_pct
print ibo_supply_lo_pct ibo_supply_hi_pct ib1_over_iref ib2_over_iref
print v_ib1 v_ib2 v_iref v_nr supply_ua
.endc
.end
