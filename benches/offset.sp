* newel_follower differential output offset, untrimmed: input at its common mode, 10 MHz mode,
* trim code 6. Run by signoff with mismatch samples (fixed seeds). offset_mv = V(OUTP) - V(OUTN).
* The run is voided (no figure) when IREF, read across nf_bias's rppd (6827 ohm nominal), is below 5 uA.
* It also prints the levels at this operating point: out_cm_v, the output's common mode
* (V(OUTP) + V(OUTN)) / 2, and o3_cm_v, nf_bq3's output common mode (O3, nf_buf's input), for the
* datasheet's level table (no row judges them).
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
let out_cm_v = (v(outp) + v(outn)) / 2
let o3_cm_v = (v(xdut.o3p) + v(xdut.o3n)) / 2
if iref_ua < 5
  echo bias dead: IREF below 5 uA, run voided
else
  print iref_ua
  print offset_mv
  print out_cm_v
  print o3_cm_v
end
.endc
.end
