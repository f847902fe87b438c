* The loop probe's case: nf_bq3 with its M2 drawn as four fingers a side, as Magic extracts the
* drawn cell: two fingers of each side list the output O as their drain, two as their source.
* Every one of them closes the local loop, so the probe must break all eight at their gates. Not a
* circuit of the filter; nf_bq1 and nf_bq2 are one M2 a side, as their schematics are.
.subckt nf_bq1 VDD VSS INP INN OUTP OUTN
XM2P OUTP DP S2P VSS sg13_lv_nmos w=1u l=1u
XM2N OUTN DN S2N VSS sg13_lv_nmos w=1u l=1u
.ends nf_bq1
.subckt nf_bq2 VDD VSS INP INN OUTP OUTN
XM2P OUTP DP S2P VDD sg13_lv_pmos w=1u l=1u
XM2N OUTN DN S2N VDD sg13_lv_pmos w=1u l=1u
.ends nf_bq2
.subckt nf_bq3 VDD VSS INP INN OUTP OUTN
X61 OUTP dp s2p VSS sg13_lv_nmos w=10u l=0.5u
X340 s2n dn OUTN VSS sg13_lv_nmos w=10u l=0.5u
X366 OUTN dn s2n VSS sg13_lv_nmos w=10u l=0.5u
X484 s2n dn OUTN VSS sg13_lv_nmos w=10u l=0.5u
X70 s2p dp OUTP VSS sg13_lv_nmos w=10u l=0.5u
X71 OUTP dp s2p VSS sg13_lv_nmos w=10u l=0.5u
X72 s2p dp OUTP VSS sg13_lv_nmos w=10u l=0.5u
X500 OUTN dn s2n VSS sg13_lv_nmos w=10u l=0.5u
* not M2: MF's finger with D on its drain, the sink's cascode with D as its source
X267 dp gfp fp VDD sg13_lv_pmos w=10u l=0.13u
X698 dp vnc sxp VSS sg13_lv_nmos w=10u l=0.5u
.ends nf_bq3
