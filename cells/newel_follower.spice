* newel_follower: one channel (I or Q) of the sixth-order 0.5 dB Chebyshev-I baseband low-pass filter.
* Top level: wires the blocks; it has no devices of its own but the estimated wire loads of the
* inter-block routes (schematic only, kit cparasitic).
*   INP/INN (input CM 0.80 V) -> nf_bq1 (N, folded, 0.381 fc, Q 0.684)
*     -> nf_bq2 (P, regulated fold, 0.738 fc, Q 1.810) -> nf_bq3 (N, regulated fold, 0.972 fc, Q 6.51)
*     -> nf_buf (P source follower) -> OUTP/OUTN, 2 pF a side
*   Levels at the operating point (the offset bench, benches/offset.sp: input CM 0.80 V, 10 MHz mode,
*   code 6, over its mismatch samples; `signoff run signoff/newel_follower.toml`, nf_bq3 extracted,
*   the rest schematic): nf_bq3's output O3 0.40-0.41 V (ss_cold), 0.46-0.47 V (tt), 0.53-0.54 V
*   (ff_hot); OUTP/OUTN 0.87 V (ss_cold), 0.86-0.87 V (tt), 0.85-0.86 V (ff_hot). nf_bq1's and
*   nf_bq2's levels: their headers' tables.
* nf_bias (beta multiplier, 10 uA) -> nf_mirror -> one 10 uA current into each block's own diode.
* BW20 = 0 selects 10 MHz, 1 selects 20 MHz; TRIM<3:0> binary, code 0 the least capacitance.
.subckt newel_follower VDD VSS INP INN OUTP OUTN BW20 TRIM0 TRIM1 TRIM2 TRIM3
xbias VDD VSS IREF nf_bias
xmirror VDD VSS IREF IB1 IB2 IB3 IBO nf_mirror
xbq1 VDD VSS INP INN O1P O1N IB1 BW20 TRIM0 TRIM1 TRIM2 TRIM3 nf_bq1
xbq2 VDD VSS O1P O1N O2P O2N IB2 BW20 TRIM0 TRIM1 TRIM2 TRIM3 nf_bq2
xbq3 VDD VSS O2P O2N O3P O3N IB3 BW20 TRIM0 TRIM1 TRIM2 TRIM3 nf_bq3
xbuf VDD VSS O3P O3N OUTP OUTN IBO nf_buf
* estimated wire loads: block-to-block signal routes (about 100 um each) and bias routes
xw1p O1P VSS cparasitic c=20f
xw1n O1N VSS cparasitic c=20f
xw2p O2P VSS cparasitic c=20f
xw2n O2N VSS cparasitic c=20f
xw3p O3P VSS cparasitic c=20f
xw3n O3N VSS cparasitic c=20f
xwb1 IB1 VSS cparasitic c=20f
xwb2 IB2 VSS cparasitic c=20f
xwb3 IB3 VSS cparasitic c=20f
xwbo IBO VSS cparasitic c=20f
xwr IREF VSS cparasitic c=20f
.ends newel_follower
