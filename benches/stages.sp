* newel_follower stage transfers: each stage's small-signal transfer in the chain, one mode and code
*
* Run by nf/benches.py (the hd3 bench, for each stage's own third harmonic), which fills the
* header, the leaf netlist, the code, the mode (BW20: 0 or 1), the .ac sweep (from the tone to its
* third harmonic) and the stem of the file written. t1 is nf_bq1 from the input pins, t2 nf_bq2,
* t3 nf_bq3, t4 nf_buf: each its output over its input in the chain.
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={code} t_code=1 bw20={{mode}}
vdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
vbw bw 0 {bw20*vdd}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
ac {{sweep}}
let t1 = (v(xdut.o1p)-v(xdut.o1n)) / (v(inp)-v(inn))
let t2 = (v(xdut.o2p)-v(xdut.o2n)) / (v(xdut.o1p)-v(xdut.o1n))
let t3 = (v(xdut.o3p)-v(xdut.o3n)) / (v(xdut.o2p)-v(xdut.o2n))
let t4 = (v(outp)-v(outn)) / (v(xdut.o3p)-v(xdut.o3n))
wrdata {{tag}}_t.txt t1 t2 t3 t4
.endc
.end
