* Test case of nf.probes: a top level placing the two cells of probes_cells.spice.
.subckt newel_follower VDD VSS INP INN OUTP OUTN BW20 TRIM0 TRIM1 TRIM2 TRIM3
xbq1 VDD VSS INP INN O1P O1N IB1 BW20 TRIM0 TRIM1 TRIM2 TRIM3 nf_bq1
xbuf VDD VSS O1P O1N OUTP OUTN IBO nf_buf
.ends newel_follower
