* newel_follower trim search: the whole filter's .ac at one code and mode, for its cut-off
*
* Run by nf/ngspice.py for each code the search tries (nf/trim.py), with the header edited to
* 1.2 V / 27 C: the named fields are the header, the leaf netlist, the code, the mode (BW20: 0 or
* 1), the sweep's end (4 fc of the mode) and the stem of the file written. No operating point is
* printed (each costs seconds); a dead bias shows as no cut-off. 40 points a decade: the cut-off
* is read between them.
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
ac dec 40 100k {{stop}}
let h = v(outp) - v(outn)
wrdata {{tag}}_h.txt h
.endc
.end
