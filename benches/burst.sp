* newel_follower burst: a tone burst through the whole filter, then silence; is the filter at rest?
*
* Run by nf/benches.py (the recover and recover70 benches), which fills the header, the leaf
* netlist, the code, the mode (BW20: 0 or 1), the burst (peak amp in volts, freq in Hz, its end
* t_burst, a whole number of periods from t = 0, so that it starts and ends on a zero crossing),
* the run's end and the stem of the file. The operating point comes first (the filter at rest); the
* burst then passes through the fixture's 200 ohm source; after t_burst the source is at zero.
* 6.28318530718 is 2 pi.
*   _out.txt  the outputs OUTP and OUTN and IREF's node over the transient
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={code} t_code=1 bw20={{mode}}
vdd vdd 0 {vdd}
bsig sig 0 v={{amp}}*sin(6.28318530718*{{freq}}*time)*(time<{{t_burst}})
vbw bw 0 {bw20*vdd}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xbias.nr)
op
print v(xdut.xbias.nr)
tran {{step}} {{stop}} 0 {{step}}
wrdata {{tag}}_out.txt v(outp) v(outn) v(xdut.xbias.nr)
.endc
.end
