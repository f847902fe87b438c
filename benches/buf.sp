* nf_buf alone: gain, droop at 20 MHz, bandwidth, HD3 and headroom at one input common mode
*
* Run by design/buf.py (`make buf CORNER=tt|ss_cold|ff_hot`), which fills the corner's model
* header, the cells, the supply and the input common mode (the fields in double braces). The
* buffer is fed by nf_bias and nf_mirror (IBO, as in the filter; the other outputs on diodes as
* their blocks load them), driven through 100 ohm a leg from a source at the common mode (200
* mVppd at 1 MHz for the transient, 1 V differential for .ac), loaded by 2 pF a side. Its own
* supply source vddb reads its current. Printed: the output CM, the supply current, V_DS - V_dsat
* of the current sources and followers at the operating point and their least V_DS over the
* tone (V_SD for these PMOS), the DC gain, the droop at 20 MHz and the -3 dB frequency; the
* transient's differential output goes to buf_out.txt for HD3.
{{header}}
{{cells}}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
xbias vdd 0 iref nf_bias
xmirror vdd 0 iref ib1 ib2 ib3 ibo nf_mirror
xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xl2 ib2 ib2 0 0 sg13_lv_nmos w=40u l=2u ng=4
xbuf vddb 0 inp inn outp outn ibo nf_buf
vcm cm 0 {{cm}}
vsig sig 0 dc 0 ac 1 sin(0 0.1 1meg)
eip inp0 cm sig 0 0.5
ein inn0 cm sig 0 -0.5
rp inp0 inp 100
rn inn0 inn 100
cl1 outp 0 2p
cl2 outn 0 2p
.control
set num_threads=1
set wr_singlescale
op
let out_cm = (v(outp) + v(outn)) / 2
let supply_ua = -i(vddb) * 1e6
let vdsat_c = abs(@n.xbuf.xmcp.nsg13_lv_pmos[vdss])
let vdsat_f = abs(@n.xbuf.xmfp.nsg13_lv_pmos[vdss])
let margin_c_op_mv = ({{vdd}} - v(outp) - vdsat_c) * 1000
let margin_f_op_mv = (v(outp) - vdsat_f) * 1000
print out_cm supply_ua margin_c_op_mv margin_f_op_mv
ac dec 50 100k 2g
let h = (v(outp) - v(outn)) / (v(inp0) - v(inn0))
let hdb = db(h)
meas ac dc_gain_db find hdb at=100k
meas ac g20_db find hdb at=20meg
let droop20_db = dc_gain_db - g20_db
let lim = dc_gain_db - 3
meas ac f3db_hz when hdb=lim fall=1
print droop20_db f3db_hz
tran 2n 6u 0 2n
let vout = v(outp) - v(outn)
wrdata buf_out.txt vout
let vsd_c = {{vdd}} - v(outp)
let vsd_f = v(outp)
meas tran vsd_c_min min vsd_c from=2u to=6u
meas tran vsd_f_min min vsd_f from=2u to=6u
let margin_c_mv = (vsd_c_min - op1.vdsat_c) * 1000
let margin_f_mv = (vsd_f_min - op1.vdsat_f) * 1000
print margin_c_mv margin_f_mv
.endc
.end
