* newel_follower tone: a 200 mVppd sine through the whole filter, with the headroom of its devices
*
* Run by nf/benches.py (the hd3 and edge benches), which fills the header, the leaf netlist, the
* code, the mode (BW20: 0 or 1), the tone (peak amp in volts, freq in Hz), the transient's step and
* stop, the probe lines of every MOS of the signal cells (nf/probes.py finds them in the netlist:
* V_dsat, V_DS and V_GS at the operating point, V_DS over the transient) and the stem of the files.
*   _out.txt    the differential output and IREF's node over the transient
*   _chain.txt  the differential voltages of the chain: input pins, o1, o2, o3, output
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={code} t_code=1 bw20={{mode}}
vdd vdd 0 {vdd}
vsig sig 0 sin(0 {{amp}} {{freq}})
vbw bw 0 {bw20*vdd}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
{{probes_op}}
tran {{step}} {{stop}} 0 {{step}}
wrdata {{tag}}_out.txt v(outp)-v(outn) v(xdut.xbias.nr)
{{probes_tran}}
wrdata {{tag}}_chain.txt v(inp)-v(inn) v(xdut.o1p)-v(xdut.o1n) v(xdut.o2p)-v(xdut.o2n) v(xdut.o3p)-v(xdut.o3n) v(outp)-v(outn)
.endc
.end
