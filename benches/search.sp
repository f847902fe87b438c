* newel_follower trim search: the whole filter's .ac at one code, 10 MHz mode, for its cut-off
*
* Run by nf/benches.py for each code the search tries (nf/trim.py), with the header edited to
* 1.2 V / 27 C: the named fields are the header, the leaf netlist, the code and the stem of the
* file written. No operating point is printed (each costs seconds); a dead bias shows as no
* cut-off. 40 points a decade to 40 MHz: the cut-off near 10 MHz is read between them.
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} bw20=0
vdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
vbw bw 0 {bw20*vdd}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 40meg
let h = v(outp) - v(outn)
wrdata {{tag}}_h.txt h
.endc
.end
