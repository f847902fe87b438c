* nf_bq3 alone: fed by nf_bias and nf_mirror, driven at 0.82 V, loaded by nf_buf and 2 pF a side
*
* Run by nf/benches.py (the bq3 bench of the drawn cell), which fills the header, the leaf netlist
* (nf_bq3 extracted), the code, the mode (BW20: 0 or 1), the .ac sweep and the stem of the file.
* 0.82 V is nf_bq2's output level at tt, the input common mode nf_bq3 is designed for; nf_bq3's
* input is a gate, so the source is ideal. The other mirror outputs are loaded as their blocks
* load them: a PMOS diode on IB1 and IBO, an NMOS diode on IB2. h3 is O3 over the input pins.
{{header}}
.include "{{netlist}}"
.param code={{code}} bw20={{mode}}
vdd vdd 0 {vdd}
vcm cm 0 0.82
vsig sig 0 dc 0 ac 1
eip inp cm sig 0 0.5
ein inn cm sig 0 -0.5
vbw bw 0 {bw20*vdd}
vt0 t0 0 {(code - 2*floor(code/2))*vdd}
vt1 t1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vt2 t2 0 {(floor(code/4) - 2*floor(code/8))*vdd}
vt3 t3 0 {(floor(code/8) - 2*floor(code/16))*vdd}
xbias vdd 0 iref nf_bias
xmirror vdd 0 iref ib1 ib2 ib3 ibo nf_mirror
xl1 ib1 ib1 vdd vdd sg13_lv_pmos l=1u w=10u ng=1
xlo ibo ibo vdd vdd sg13_lv_pmos l=1u w=10u ng=1
xl2 ib2 ib2 0 0 sg13_lv_nmos l=1u w=5u ng=1
xbq3 vdd 0 inp inn o3p o3n ib3 bw t0 t1 t2 t3 nf_bq3
xbuf vdd 0 o3p o3n outp outn ibo2 nf_buf
xlb ibo2 ibo2 vdd vdd sg13_lv_pmos l=1u w=10u ng=1
ibuf ibo2 0 10u
cl1 outp 0 2p
cl2 outn 0 2p
.control
set wr_singlescale
set wr_vecnames
op
print v(xbias.nr)
ac {{sweep}}
let h3 = (v(o3p) - v(o3n)) / (v(inp) - v(inn))
wrdata {{tag}}_h3.txt h3
.endc
.end
