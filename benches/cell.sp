* newel-follower cell bench: one biquad alone, fed by nf_bias and nf_mirror, driven by an ideal
* differential source at its design input common mode, loaded by its next stage as in the chain
*
* Run by nf/cell.py (`make cell C=nf_bq3 CORNER=ss_cold`), which fills the named fields: the
* corner's header (models, .temp, .param vdd), the leaf netlist, the trim code, the mode (BW20: 0
* the 10 MHz mode, 1 the 20 MHz mode), the input common mode, the cell and its load (dut: the
* cell under test as xdut on its own supply pin vdc, its bias pin through the 0 V source vib from
* its mirror output; the next stage as xload, nf_bq2, nf_bq3, or nf_buf with 2 pF a side, on its
* own mirror output; the mirror outputs that no block uses loaded by a diode of the kind their
* block has), the operating-point prints (probes: node levels and every MOS's op values), and the
* .ac lines (empty for an operating point alone), and the stem of the files written. The
* operating point's values go to {tag}_op.txt (printed to the log they can interleave with the
* solver's notes). The cell's input is a gate, so the source is ideal. h is the cell's output
* over its input pins.
{{header}}
.include "{{netlist}}"
.param code={{code}} bw20={{mode}}
vdd vdd 0 {vdd}
vdut vdc 0 {vdd}
vcm cm 0 {{cm}}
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
{{dut}}
.control
set wr_singlescale
set wr_vecnames
op
print v(xbias.nr) > {{tag}}_op.txt
print i(vdut) >> {{tag}}_op.txt
print i(vib) >> {{tag}}_op.txt
print v(op) >> {{tag}}_op.txt
print v(on) >> {{tag}}_op.txt
{{probes}}
{{ac}}
.endc
.end
