* nf_buf: fully differential P-type source-follower output buffer of newel-follower.
* Takes the last biquad's outputs (nf_bq3, an N cell: input CM about 0.30 V, 0.22 to 0.45 V must
* work), shifts them up by one PMOS V_SG and drives 2 pF per side plus wiring.
* Per side: PMOS follower (gate = input, source = output, drain VSS, bulk = source in its own n-well,
* so no body effect) fed by a PMOS current source from VDD mirrored from the IB diode.
* IB: nf_mirror sinks 10 uA from this pin; MB is the diode (gate = drain = IB, source VDD), so IB
* sits at VDD - 0.47 V at tt (0.60 V at ss_cold, 0.87 V at ff_hot).
*
* Runs: `make buf CORNER=tt|ss_cold|ff_hot` (design/buf.py, benches/buf.sp: this block alone,
* fed by nf_bias and nf_mirror, inputs driven through 100 ohm a leg from a source at the input CM,
* 2 pF a side; the corner's process, passives, temperature and supply; schematic). The worst over
* the three input CMs of each corner (0.30/0.40/0.45 V tt, 0.25/0.30/0.40 V ss_cold, 0.35/0.45/
* 0.50 V ff_hot: nf_bq3's output range there):
*                          tt       ss_cold   ff_hot
*   DC gain (dB)          -0.24..-0.26  -0.24..-0.27  -0.24..-0.25
*   droop at 20 MHz (dB)   0.034    0.042     0.026   (limit 0.05)
*   -3 dB bandwidth (MHz)  227      202       259     (limit 150)
*   HD3, 200 mVppd 1 MHz  -91.1    -86.0     -95.2    dBc (limit -64)
*   least V_SD - V_dsat    152      101       208     mV, the current source, with the tone
*                                                    (limit 100); the followers 472-568 mV
*   supply current (uA)    315      227       441     (both sides and the diode)
* Not rerun on this cut (an earlier cut's runs, from decks not kept): the offset sigma, 0.65-0.86
* mV differential over 20 seeds of the kit's mismatch sections, and the crossings at 85 C.
* Not met: the supply current is about twice the 0.15 mA aimed for. The 2 pF load sets it: a droop
* under 0.05 dB at 20 MHz needs the output pole above about 190 MHz, so a follower gm of about
* 2.7 mS on 2.3 pF where gm/Id is lowest (ff_hot, 18 /V at 155 uA). At 70 uA a side this cell
* gives 108 MHz and 0.15 dB at 20 MHz at ff_hot.
* Limited: at ss_cold an input CM of 0.40 V leaves the current source 101 mV above V_dsat at the
* tone's peak (the bench above); nf_bq3's output sits below 0.38 V there.
*
* Sizing:
* - Follower L = 0.2 um: at 0.13 um the dL mismatch gave 3.1 mV sigma at ff_hot; 0.2 um gives
*   0.86 mV for 6% less bandwidth. W = 240 um: wider adds well and overlap capacitance faster than
*   gm, and lowers V_SG and with it the output CM (0.70 V at tt, input CM 0.30 V).
* - Current source L = 0.3 um, 3 um fingers: V_dsat 0.13 to 0.17 V. No cascode: there is no room
*   for one under a 0.8 V output at 1.14 V, and HD3 is below -80 dBc without it.
* - Output CM at input CM 0.30 V: 0.70 V tt, 0.78 V ss_cold, 0.61 V ff_hot (it follows the input).
*
* Input capacitance: about 92 fF per side at 1 MHz (mostly the follower's gate-drain overlap to
* VSS; the gate-source part is bootstrapped), the load this block puts on nf_bq3.
*
* Ports: VDD VSS INP INN OUTP OUTN IB
* Junction areas: kit formulas for an even finger count (z1 = 0.34 um end, z2 = 0.38 um shared),
* the drains inside. Wire loads are estimates until the block is drawn.

.subckt nf_buf VDD VSS INP INN OUTP OUTN IB

* Followers: 48 fingers of 5 um x 0.2 um. Bulk = source = output: the source junction is shorted,
* the drain (VSS) junction to the well loads the output.
XMFP VSS INP OUTP OUTP sg13_lv_pmos w=240u l=0.2u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u
XMFN VSS INN OUTN OUTN sg13_lv_pmos w=240u l=0.2u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u

* Bias diode: 2 fingers of 3 um x 0.3 um at 10 uA (V_SG 0.47 V at tt, V_dsat 0.15 V).
XMB IB IB VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Current sources: 30 fingers of the same 3 um x 0.3 um unit, 15 x the diode = 150 uA a side.
XMCP OUTP IB VDD VDD sg13_lv_pmos w=90u l=0.3u ng=30 as=18p ad=17.1p ps=108u pd=101.4u
XMCN OUTN IB VDD VDD sg13_lv_pmos w=90u l=0.3u ng=30 as=18p ad=17.1p ps=108u pd=101.4u

* Estimated loads: 20 fF of wire on each net of this block, plus on each output about 60 fF of
* the follower's n-well to substrate (about 7 um x 31 um of well; the MOS model has no well
* junction). The inputs carry their wire load in nf_bq3's output estimate, not here.
XCWP OUTP VSS cparasitic c=80f
XCWN OUTN VSS cparasitic c=80f
XCWB IB VSS cparasitic c=20f

.ends nf_buf
