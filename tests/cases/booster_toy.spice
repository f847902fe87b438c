* A toy biquad with a fold booster, for the loop bench's booster loop (tests/test_loop.py).
* Not a circuit of the filter: each side's fold node F (FP, FN) is R_F || C_F, fed by MF, a
* transconductor of 1 mS from D to F driven by the booster's output (GFP, GFN) on its gate; the
* booster is an inverting 1 mS transconductor from F into R_B || C_B. RX between FP and FN loads
* the differential loop only (R_F 5 k a side in DM, 10 k in CM). sg13_lv_nmos here is a stand-in
* of the same name (an ideal transconductor with 20 fF from gate to bulk), so that nf.loop finds
* MF as it finds a kit MOS. Return ratio at MF's gate: T = gmB Z_B gmF Z_F / (1 + gmF Z_F), Z_B
* of R_B and C_B plus MF's 20 fF.
.subckt sg13_lv_nmos d g s b w=1u l=1u
gds d s g s 1m
cgb g b 20f
.ends sg13_lv_nmos
.subckt nf_bq3 VDD VSS
XMFP DP GFP FP VSS sg13_lv_nmos w=1u l=1u
XMFN DN GFN FN VSS sg13_lv_nmos w=1u l=1u
rdp DP VDD 1
rdn DN VDD 1
rfp FP VSS 10k
rfn FN VSS 10k
cfp FP VSS 1p
cfn FN VSS 1p
rx FP FN 20k
gbp GFP VSS FP VSS 1m
gbn GFN VSS FN VSS 1m
rbp GFP VSS 100k
rbn GFN VSS 100k
cbp GFP VSS 0.5p
cbn GFN VSS 0.5p
.ends nf_bq3
.subckt toy_top VDD VSS
xbq3 VDD VSS nf_bq3
.ends toy_top
