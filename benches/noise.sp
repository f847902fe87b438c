* newel_follower noise: .noise of the whole filter in the 10 MHz mode at one code
*
* Run by nf/benches.py (the noise bench), which fills the header, the leaf netlist and the code.
* inoise_spectrum (V/rtHz at the differential source) goes to noise_in.txt; the totals of the
* second noise plot, one a device, are printed for each block's share of the output noise power.
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={code} t_code=1 bw20=0
vdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
vbw bw 0 {bw20*vdd}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
noise v(outp,outn) vsig dec 50 10k 10meg 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
setplot noise2
print all
.endc
.end
