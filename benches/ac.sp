* newel_follower small signal: the whole filter and each biquad in the chain, one mode and code
*
* Run by nf/benches.py (the trim, edge and model benches), which fills the named fields: the
* corner's header (models, .temp, .param vdd), the leaf netlist as signoff simulates it, the trim
* code, the mode (BW20: 0 the 10 MHz mode, 1 the 20 MHz mode), the .ac sweep, and the stem of the
* files written. The source, load and pins are the fixture's (benches/fixture.spice).
*   h        the whole filter: outputs over the differential source (1 V ac)
*   h1..h3   each biquad's output over its input in the chain
*   IREF     v(xdut.xbias.nr) over nf_bias's rppd, printed at the operating point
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
let h = v(outp) - v(outn)
let h1 = (v(xdut.o1p) - v(xdut.o1n)) / (v(inp) - v(inn))
let h2 = (v(xdut.o2p) - v(xdut.o2n)) / (v(xdut.o1p) - v(xdut.o1n))
let h3 = (v(xdut.o3p) - v(xdut.o3n)) / (v(xdut.o2p) - v(xdut.o2n))
wrdata {{tag}}_h.txt h
wrdata {{tag}}_h1.txt h1
wrdata {{tag}}_h2.txt h2
wrdata {{tag}}_h3.txt h3
.endc
.end
