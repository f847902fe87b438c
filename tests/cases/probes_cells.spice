* Test case of nf.probes: two signal cells as signoff writes them (X lines, no comments inside).
.subckt nf_bq1 VDD VSS INP INN OUTP OUTN IB BW20 TRIM0 TRIM1 TRIM2 TRIM3
XM1P DP INP OUTP VSS sg13_lv_nmos w=6u l=1u ng=2
XMTP DP IB VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMSP OUTP NB VSS VSS sg13_lv_nmos w=4u l=2u
XBANK DP OUTP TA0 TA0 TA1 TA2 TA3 VSS nf_bank cb=1p cl=0.1p
.ends nf_bq1
.subckt nf_buf VDD VSS INP INN OUTP OUTN IB
XMFP VSS INP OUTP OUTP sg13_lv_pmos w=240u l=0.2u ng=48
.ends nf_buf
