* newel_follower differential output offset, untrimmed: input at its common mode, 10 MHz mode,
* trim code 6. Run by signoff with mismatch samples (fixed seeds). offset_mv = V(OUTP) - V(OUTN).
* The run is voided (no figure) when IREF, read across nf_bias's rppd (6827 ohm nominal), is below 5 uA.
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code=6 code_after=6 t_code=1
vdd vdd 0 {vdd}
vsig sig 0 0
vbw bw 0 0
.control
op
let iref_ua = v(xdut.xbias.nr) / 6827 * 1e6
let offset_mv = 1000 * (v(outp) - v(outn))
if iref_ua < 5
  echo bias dead: IREF below 5 uA, run voided
else
  print iref_ua
  print offset_mv
end
.endc
.end
