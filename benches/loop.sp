* newel_follower local loops: Tian's return ratio at M2's gate of each biquad, one mode and code
*
* Run by nf/benches.py (the loop bench), which fills the header, the probed leaf netlist, the code,
* the mode (BW20: 0 or 1) and the stem of the files. The probe is nf_tian below: a 0 V source from
* the driver side y (-) to the load side x (+) and a current source into x, both zero unless
* altered. nf/loop.py places one a side in each biquad, x on M2's gate (net dpx, dnx) and y on the
* net that drives it (dp, dn): the loop is inside the cell, so the cell's netlist has M2's gate
* renamed there (nf.loop.probed_netlist says why). For each biquad, differential (the N side's
* probe in antiphase) and common mode: the voltage injection, then the current injection, each
* recording v(x), v(y) and the current through the P side's source. The input source is off.
* The twelve runs are written out: ngspice takes '.' into a variable's name, so a foreach over the
* cells cannot build the probes' paths (v.xdut.xbq$k.xtianp.vz reads a variable 'k.xtianp.vz').
* A biquad with a fold booster (nets FP/FN into it, GFP/GFN out to MF's gate) also has the probe
* xtianbp/xtianbn at MF's gate; its four runs, written the same way, are the field booster_runs
* (nf.loop.booster_runs; a comment when no cell has a booster).
{{header}}
.include "{{netlist}}"
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code={{code}} code_after={code} t_code=1 bw20={{mode}}
vdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
vbw bw 0 {bw20*vdd}
.subckt nf_tian x y
vz x y dc 0 ac 0
iz 0 x dc 0 ac 0
.ends nf_tian
.control
alter @vsig[acmag] = 0
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
* nf_bq1, differential (the N side in antiphase): voltage injection, then current injection
alter @v.xdut.xbq1.xtianp.vz[acmag] = 1
alter @v.xdut.xbq1.xtiann.vz[acmag] = 1
alter @v.xdut.xbq1.xtiann.vz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq1_dm_v.txt v(xdut.xbq1.dpx) v(xdut.xbq1.dp) i(v.xdut.xbq1.xtianp.vz)
alter @v.xdut.xbq1.xtianp.vz[acmag] = 0
alter @v.xdut.xbq1.xtiann.vz[acmag] = 0
alter @i.xdut.xbq1.xtianp.iz[acmag] = 1
alter @i.xdut.xbq1.xtiann.iz[acmag] = 1
alter @i.xdut.xbq1.xtiann.iz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq1_dm_i.txt v(xdut.xbq1.dpx) v(xdut.xbq1.dp) i(v.xdut.xbq1.xtianp.vz)
alter @i.xdut.xbq1.xtianp.iz[acmag] = 0
alter @i.xdut.xbq1.xtiann.iz[acmag] = 0
* nf_bq1, common mode: voltage injection, then current injection
alter @v.xdut.xbq1.xtianp.vz[acmag] = 1
alter @v.xdut.xbq1.xtiann.vz[acmag] = 1
alter @v.xdut.xbq1.xtiann.vz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq1_cm_v.txt v(xdut.xbq1.dpx) v(xdut.xbq1.dp) i(v.xdut.xbq1.xtianp.vz)
alter @v.xdut.xbq1.xtianp.vz[acmag] = 0
alter @v.xdut.xbq1.xtiann.vz[acmag] = 0
alter @i.xdut.xbq1.xtianp.iz[acmag] = 1
alter @i.xdut.xbq1.xtiann.iz[acmag] = 1
alter @i.xdut.xbq1.xtiann.iz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq1_cm_i.txt v(xdut.xbq1.dpx) v(xdut.xbq1.dp) i(v.xdut.xbq1.xtianp.vz)
alter @i.xdut.xbq1.xtianp.iz[acmag] = 0
alter @i.xdut.xbq1.xtiann.iz[acmag] = 0
* nf_bq2, differential (the N side in antiphase): voltage injection, then current injection
alter @v.xdut.xbq2.xtianp.vz[acmag] = 1
alter @v.xdut.xbq2.xtiann.vz[acmag] = 1
alter @v.xdut.xbq2.xtiann.vz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq2_dm_v.txt v(xdut.xbq2.dpx) v(xdut.xbq2.dp) i(v.xdut.xbq2.xtianp.vz)
alter @v.xdut.xbq2.xtianp.vz[acmag] = 0
alter @v.xdut.xbq2.xtiann.vz[acmag] = 0
alter @i.xdut.xbq2.xtianp.iz[acmag] = 1
alter @i.xdut.xbq2.xtiann.iz[acmag] = 1
alter @i.xdut.xbq2.xtiann.iz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq2_dm_i.txt v(xdut.xbq2.dpx) v(xdut.xbq2.dp) i(v.xdut.xbq2.xtianp.vz)
alter @i.xdut.xbq2.xtianp.iz[acmag] = 0
alter @i.xdut.xbq2.xtiann.iz[acmag] = 0
* nf_bq2, common mode: voltage injection, then current injection
alter @v.xdut.xbq2.xtianp.vz[acmag] = 1
alter @v.xdut.xbq2.xtiann.vz[acmag] = 1
alter @v.xdut.xbq2.xtiann.vz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq2_cm_v.txt v(xdut.xbq2.dpx) v(xdut.xbq2.dp) i(v.xdut.xbq2.xtianp.vz)
alter @v.xdut.xbq2.xtianp.vz[acmag] = 0
alter @v.xdut.xbq2.xtiann.vz[acmag] = 0
alter @i.xdut.xbq2.xtianp.iz[acmag] = 1
alter @i.xdut.xbq2.xtiann.iz[acmag] = 1
alter @i.xdut.xbq2.xtiann.iz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq2_cm_i.txt v(xdut.xbq2.dpx) v(xdut.xbq2.dp) i(v.xdut.xbq2.xtianp.vz)
alter @i.xdut.xbq2.xtianp.iz[acmag] = 0
alter @i.xdut.xbq2.xtiann.iz[acmag] = 0
* nf_bq3, differential (the N side in antiphase): voltage injection, then current injection
alter @v.xdut.xbq3.xtianp.vz[acmag] = 1
alter @v.xdut.xbq3.xtiann.vz[acmag] = 1
alter @v.xdut.xbq3.xtiann.vz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq3_dm_v.txt v(xdut.xbq3.dpx) v(xdut.xbq3.dp) i(v.xdut.xbq3.xtianp.vz)
alter @v.xdut.xbq3.xtianp.vz[acmag] = 0
alter @v.xdut.xbq3.xtiann.vz[acmag] = 0
alter @i.xdut.xbq3.xtianp.iz[acmag] = 1
alter @i.xdut.xbq3.xtiann.iz[acmag] = 1
alter @i.xdut.xbq3.xtiann.iz[acphase] = 180
ac dec 20 10k 10g
wrdata {{tag}}_bq3_dm_i.txt v(xdut.xbq3.dpx) v(xdut.xbq3.dp) i(v.xdut.xbq3.xtianp.vz)
alter @i.xdut.xbq3.xtianp.iz[acmag] = 0
alter @i.xdut.xbq3.xtiann.iz[acmag] = 0
* nf_bq3, common mode: voltage injection, then current injection
alter @v.xdut.xbq3.xtianp.vz[acmag] = 1
alter @v.xdut.xbq3.xtiann.vz[acmag] = 1
alter @v.xdut.xbq3.xtiann.vz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq3_cm_v.txt v(xdut.xbq3.dpx) v(xdut.xbq3.dp) i(v.xdut.xbq3.xtianp.vz)
alter @v.xdut.xbq3.xtianp.vz[acmag] = 0
alter @v.xdut.xbq3.xtiann.vz[acmag] = 0
alter @i.xdut.xbq3.xtianp.iz[acmag] = 1
alter @i.xdut.xbq3.xtiann.iz[acmag] = 1
alter @i.xdut.xbq3.xtiann.iz[acphase] = 0
ac dec 20 10k 10g
wrdata {{tag}}_bq3_cm_i.txt v(xdut.xbq3.dpx) v(xdut.xbq3.dp) i(v.xdut.xbq3.xtianp.vz)
alter @i.xdut.xbq3.xtianp.iz[acmag] = 0
alter @i.xdut.xbq3.xtiann.iz[acmag] = 0
{{booster_runs}}
.endc
.end
