newel-follower bias start-up: nf_bias + nf_mirror, 1 us and 100 us VDD ramps, and a forced copy
*
* Three identical copies of nf_bias + nf_mirror, each with the four outputs loaded as the blocks
* load them (a PMOS diode to VDD on IB1, IB3 and IBO; an NMOS diode to VSS on IB2):
*   A: VDD ramps from 0 to {vdd} in 1 us, from t = 0;
*   B: VDD ramps from 0 to {vdd} in 100 us, from t = 0;
*   C: VDD at {vdd} from t = 0, the gate lines ng and pg set by .ic near their working levels;
*      its final current is the reference of the working state.
* The bias current is IB1's: the current through a 0 V source in series with IB1's load diode,
* so a copy counts as started only when the whole chain (loop, IREF copy, mirror diode, NMOS
* diode, cascoded output) carries current. Run to 250 us (150 us after the slow ramp ends).
*
* Figures:
*   startup_us    = the larger, over A and B, of the time from VDD reaching 95% of {vdd} until
*                   IB1 stays within 2% of its final value (value at 250 us); 0 if it is already
*                   there. Read from the time points (no meas: a failed meas keeps an old
*                   value): the first point at 95% and the first point back in the band for
*                   good, so the figure is within one step (tmax 50 ns) of the true time.
*   startup_ratio = final IB1 of a ramp over that of C; of A and B, the one farther from 1.
*   ib_ref_ua     = final IB1 of C, in uA (no row; for the record).
* The run is void (no figure, a plain message) if any copy's final IB1 is below 5 uA (half the
* nominal 10 uA), or if the measurement's own known-answer cases below come out wrong.
*
* The measurement runs once per case through one loop, on the real copies and on three
* synthetic waveforms with known answers (sources kta, ktb, ktd; they load nothing):
*   ka: supply of A (95% at 0.95 us); rises to 12 at 3 us, falls to 10 at 6 us: it leaves the
*       band 9.8..10.2 last at 5.7 us, so it settles 4.75 us after 95%; ratio to 10 is 1.
*   kb: supply of B (95% at 95 us); rises from 0 at 90 us to 9.7 at 110 us and stays: it
*       enters the band (9.7 - 2% = 9.506) at 109.6 us, 14.6 us after 95%; ratio to 10 is 0.97.
*   kd: a dead one: ends at 4, which the dead test must flag.
* The two picks (larger time; ratio farther from 1) are checked on (ka, kb) in both orders:
* 14.6 us and 0.97 either way. A vector that is missing (an unsaved or renamed source) stops
* the control block with an ngspice error, which voids the run.
* The copies are separate instances: under mismatch sampling each would get its own draw, and
* the ratio would then read copy-to-copy mismatch (IREF sigma about 1.7% a copy, from a 40-sample
* run of nf_bias + nf_mirror at tt). The rows are judged on the corner models without mismatch.
* Load diodes: PMOS W/L 10/1 um (V_SG about 0.5 V at 10 uA), NMOS 5/1 um (about 0.33 V), stand-ins
* for the blocks' own diodes until those are fixed.
* Runs (signoff sim ... startup): startup_us 0.50 / 0.98 / 0.30 and startup_ratio 1 at tt /
* ss_cold / ff_hot (final IB1 10.07 / 7.44 / 13.77 uA); also met at tt 1.14 and 1.26 V, ss_cold
* at 85 C and at 1.26 V, ff_hot at -20 C and 1.14 V. The slow ramp settles before VDD reaches
* 95% at every one of these, so the fast ramp sets startup_us.

* supplies
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 100u {vdd})
vddc vddc 0 {vdd}

* copy A: 1 us ramp
xbiasa vdda 0 irefa nf_bias
xmira vdda 0 irefa ib1a ib2a ib3a iboa nf_mirror
vam1 l1a ib1a 0
xl1a l1a l1a vdda vdda sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3a ib3a ib3a vdda vdda sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xloa iboa iboa vdda vdda sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2a ib2a ib2a 0 0 sg13_lv_nmos l=1u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* copy B: 100 us ramp
xbiasb vddb 0 irefb nf_bias
xmirb vddb 0 irefb ib1b ib2b ib3b ibob nf_mirror
vbm1 l1b ib1b 0
xl1b l1b l1b vddb vddb sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3b ib3b ib3b vddb vddb sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlob ibob ibob vddb vddb sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2b ib2b ib2b 0 0 sg13_lv_nmos l=1u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* copy C: forced into the working state
xbiasc vddc 0 irefc nf_bias
xmirc vddc 0 irefc ib1c ib2c ib3c iboc nf_mirror
vcm1 l1c ib1c 0
xl1c l1c l1c vddc vddc sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3c ib3c ib3c vddc vddc sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xloc iboc iboc vddc vddc sg13_lv_pmos l=1u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2c ib2c ib2c 0 0 sg13_lv_nmos l=1u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* working levels at tt (ng 0.24 V, pg VDD - 0.49 V); other corners settle from there
.ic v(xbiasc.ng)=0.24 v(xbiasc.pg)={vdd-0.49}

* known-answer waveforms for the measurement (numbers stand for uA)
vkta kta 0 pwl(0 0 1.5u 0 3u 12 6u 10 250u 10)
vktb ktb 0 pwl(0 0 90u 0 110u 9.7 250u 9.7)
vktd ktd 0 pwl(0 0 1u 0 5u 4 250u 4)

.control
set num_threads=1
save v(vdda) v(vddb) v(vddc) i(vam1) i(vbm1) i(vcm1) v(kta) v(ktb) v(ktd)
tran 10n 250u 0 50n
* inputs of each case: signal (uA), its supply, its reference final (uA)
let sig_a = i(vam1)*1e6
let sig_b = i(vbm1)*1e6
let sig_c = i(vcm1)*1e6
let sig_ka = v(kta)
let sig_kb = v(ktb)
let sig_kd = v(ktd)
let sup_a = v(vdda)
let sup_b = v(vddb)
let sup_c = v(vddc)
let sup_ka = v(vdda)
let sup_kb = v(vddb)
let sup_kd = v(vdda)
let ref_ka = 10
let ref_kb = 10
let ref_kd = 10
* two passes through one loop: C first, whose final is the reference of A and B
let ref_c = 1
set pass1 = ( c )
set pass2 = ( a b ka kb kd )
foreach pass 1 2
  if $pass eq 1
    set cases = ( $pass1 )
  else
    let ref_a = fin_c
    let ref_b = fin_c
    set cases = ( $pass2 )
  end
  foreach k $cases
    let sig = sig_$k
    let sup = sup_$k
    let n = length(sig)
    let fin = sig[n-1]
    let v95 = 0.95*sup[n-1]
    let above = sup ge v95
    let t95 = vecmin(time*above + (1 - above))
    let outside = abs(sig - fin) gt 0.02*abs(fin)
    let tlast = vecmax(time*outside)
    let tnext = vecmin(time + (time le tlast))
    let st = (tnext - t95)*1e6
    let st_$k = st*(st gt 0) + 0
    let fin_$k = fin
    let ra_$k = fin/ref_$k
    let dead_$k = fin lt 5
  end
end
* the two picks, on the pair (x, y): larger time; ratio farther from 1
foreach p 1 2 3
  if $p eq 1
    let sx = st_ka
    let sy = st_kb
    let rx = ra_ka
    let ry = ra_kb
  end
  if $p eq 2
    let sx = st_kb
    let sy = st_ka
    let rx = ra_kb
    let ry = ra_ka
  end
  if $p eq 3
    let sx = st_a
    let sy = st_b
    let rx = ra_a
    let ry = ra_b
  end
  let spick = sx
  if sy gt sx
    let spick = sy
  end
  let rpick = rx
  if abs(ry - 1) gt abs(rx - 1)
    let rpick = ry
  end
  let spick_$p = spick
  let rpick_$p = rpick
end
* the known answers (tolerances: two time steps; ratios to 1e-3)
let kfail = 0
if abs(st_ka - 4.75) gt 0.1
  let kfail = kfail + 1
end
if abs(st_kb - 14.6) gt 0.1
  let kfail = kfail + 1
end
if abs(ra_ka - 1) gt 1e-3
  let kfail = kfail + 1
end
if abs(ra_kb - 0.97) gt 1e-3
  let kfail = kfail + 1
end
if dead_kd eq 0
  let kfail = kfail + 1
end
if dead_ka + dead_kb gt 0
  let kfail = kfail + 1
end
if abs(spick_1 - 14.6) gt 0.1
  let kfail = kfail + 1
end
if abs(spick_2 - 14.6) gt 0.1
  let kfail = kfail + 1
end
if abs(rpick_1 - 0.97) gt 1e-3
  let kfail = kfail + 1
end
if abs(rpick_2 - 0.97) gt 1e-3
  let kfail = kfail + 1
end
echo "startup: known-answer cases: st_ka $&st_ka (4.75), st_kb $&st_kb (14.6), ra_ka $&ra_ka (1), ra_kb $&ra_kb (0.97)"
echo "startup: known-answer cases: dead_kd $&dead_kd (1), picks $&spick_1 $&spick_2 (14.6), $&rpick_1 $&rpick_2 (0.97)"
echo "startup: final IB1 (uA): fast ramp $&fin_a, slow ramp $&fin_b, forced $&fin_c"
echo "startup: settling after 95% (us): fast ramp $&st_a, slow ramp $&st_b"
if kfail gt 0
  echo "startup: VOID: $&kfail known-answer case(s) of the measurement came out wrong"
else
  if dead_a + dead_b + dead_c gt 0
    echo "startup: VOID: bias dead, a final IB1 is below 5 uA (half of 10 uA)"
  else
    echo "startup_us = $&spick_3"
    echo "startup_ratio = $&rpick_3"
    echo "ib_ref_ua = $&fin_c"
  end
end
.endc
.end
