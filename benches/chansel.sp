* newel_follower channel selection: a transient of the whole filter with BW20 changed mid-run
*
* Run by nf/benches.py (the chansel bench), which fills the header, the leaf netlist, the codes
* (each mode's, searched for it: TRIM<3:0> goes from the first to the second as BW20 changes) and
* the stimulus' numbers (nf.benches.CHANSEL: the source, the switch time and the run's end).
* Until the switch the wanted tone is at 0.3 fc and the blocker at 2 fc of the 10 MHz mode, after
* it those of the 20 MHz mode; each is 200 mVppd (amp, the peak, in volts). 6.28318530718 is 2 pi.
* BW20 comes from a CMOS inverter of kit devices whose input falls at the switch in 1 ns; the
* supply ramps up in 1 us. The output, IREF's node and BW20 go to chansel_out.txt.
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={{code_after}} t_code={{t_edge}}
vdd vdd 0 pwl(0 0 1u {vdd})
bsig sig 0 v={{amp}}*((sin(6.28318530718*{{f_want10}}*time)+sin(6.28318530718*{{f_block10}}*time))*(time<{{t_switch}})
+ +(sin(6.28318530718*{{f_want20}}*time)+sin(6.28318530718*{{f_block20}}*time))*(time>={{t_switch}}))
vbwin bwin 0 pwl(0 0 1u {vdd} {{t_switch}} {vdd} {{t_edge}} 0)
xinvn bw bwin 0 0 sg13_lv_nmos w=1u l=0.13u
xinvp bw bwin vdd vdd sg13_lv_pmos w=2u l=0.13u
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xbias.nr) v(bw)
tran 1n {{t_end}} 0 1n
let vout = v(outp) - v(outn)
wrdata chansel_out.txt vout v(xdut.xbias.nr) v(bw)
.endc
.end
