* nf_bank: the switched capacitor banks of the newel-follower biquads and their trim decoder,
* written once and used by nf_bq1, nf_bq2 and nf_bq3.
*
* nf_capsw   one unit: a cap_cmim from A to its bottom plate X, an NMOS switch from X to B.
*            B = VSS for a unit that loads a node (C_O): Vgs = VDD at every signal level.
*            B = O of an N cell for a C_D unit (D to O): O sits at 0.25-0.45 V, so Vgs is
*            VDD - V_O; the cell that uses it shows its Ron at ss, -20 C, 1.14 V.
*            Switch width follows the capacitance (w = wpf c), so Ron C is the same for every unit
*            (about 0.2-0.3 ns at 0.4 V of overdrive, L = 0.13 um); fingers of at most 10 um
*            (ng = ceil(w / 10 um)): the kit's PSP card is wrong on wider single fingers.
*            Junction areas: left to the kit wrapper's finger formula (as not given).
* nf_capsw_tg  the same with a transmission gate (NMOS gate EN, PMOS gate on EN inverted here):
*            for a C_D unit across two signal nodes where neither sits low (the P cell's O).
* nf_bank    one bank: a base part (enable EB; VDD for bank A, which is always in) and binary
*            units of 1, 2, 4, 8 LSB (enables E0..E3). Every capacitor of the bank, the base too,
*            sits behind a switch of the same Ron C, so a code changes C and nothing else.
* nf_bank_tg the same of nf_capsw_tg units.
* nf_trimdec the static-CMOS decoder of BW20 and TRIM<3:0> for one biquad:
*            BWB = not BW20 (enables bank B); TA<k> = TRIM<k> (bank A trim, buffered);
*            TB<k> = TRIM<k> and not BW20 = NOR(not TRIM<k>, BW20) (bank B trim).
* nf_inv, nf_nor2  the gates it is made of (minimum-length, small: they drive gates only).
*
* Parameters: c (F) of a unit; cb, cl (F) the base and the LSB of a bank; wpf (m/F) NMOS switch
* width per farad, wppf (m/F) PMOS width per farad in a transmission gate.

.subckt nf_capsw A B EN VSS c=1p wpf=4e6
.param wsw={max(wpf*c, 0.3e-6)} nsw={max(1, ceil(wsw/10e-6))} side={sqrt(c/1.5e-15)*1e-6}
XC A X cap_cmim w={side} l={side}
XS X EN B VSS sg13_lv_nmos w={wsw} l=0.13u ng={nsw}
.ends nf_capsw

.subckt nf_capsw_tg A B EN VDD VSS c=1p wpf=4e6 wppf=10e6
.param wn={max(wpf*c, 0.3e-6)} nn={max(1, ceil(wn/10e-6))}
.param wp={max(wppf*c, 0.3e-6)} np={max(1, ceil(wp/10e-6))} side={sqrt(c/1.5e-15)*1e-6}
XC A X cap_cmim w={side} l={side}
XSN X EN B VSS sg13_lv_nmos w={wn} l=0.13u ng={nn}
XSP X ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng={np}
XI EN ENB VDD VSS nf_inv
.ends nf_capsw_tg

.subckt nf_bank A B EB E0 E1 E2 E3 VSS cb=1p cl=0.1p wpf=4e6
XU A B EB VSS nf_capsw c={cb} wpf={wpf}
XU0 A B E0 VSS nf_capsw c={cl} wpf={wpf}
XU1 A B E1 VSS nf_capsw c={2*cl} wpf={wpf}
XU2 A B E2 VSS nf_capsw c={4*cl} wpf={wpf}
XU3 A B E3 VSS nf_capsw c={8*cl} wpf={wpf}
.ends nf_bank

.subckt nf_bank_tg A B EB E0 E1 E2 E3 VDD VSS cb=1p cl=0.1p wpf=4e6 wppf=10e6
XU A B EB VDD VSS nf_capsw_tg c={cb} wpf={wpf} wppf={wppf}
XU0 A B E0 VDD VSS nf_capsw_tg c={cl} wpf={wpf} wppf={wppf}
XU1 A B E1 VDD VSS nf_capsw_tg c={2*cl} wpf={wpf} wppf={wppf}
XU2 A B E2 VDD VSS nf_capsw_tg c={4*cl} wpf={wpf} wppf={wppf}
XU3 A B E3 VDD VSS nf_capsw_tg c={8*cl} wpf={wpf} wppf={wppf}
.ends nf_bank_tg

* inverter: NMOS 1 um, PMOS 2 um (mobility), L 0.13 um
.subckt nf_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends nf_inv

* NOR2: two parallel NMOS, two series PMOS at twice the inverter's width
.subckt nf_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA M A VDD VDD sg13_lv_pmos w=4u l=0.13u
XPB Y B M VDD sg13_lv_pmos w=4u l=0.13u
.ends nf_nor2

.subckt nf_trimdec VDD VSS BW20 TRIM0 TRIM1 TRIM2 TRIM3 BWB TA0 TA1 TA2 TA3 TB0 TB1 TB2 TB3
XIB BW20 BWB VDD VSS nf_inv
XIT0 TRIM0 TN0 VDD VSS nf_inv
XIT1 TRIM1 TN1 VDD VSS nf_inv
XIT2 TRIM2 TN2 VDD VSS nf_inv
XIT3 TRIM3 TN3 VDD VSS nf_inv
XIA0 TN0 TA0 VDD VSS nf_inv
XIA1 TN1 TA1 VDD VSS nf_inv
XIA2 TN2 TA2 VDD VSS nf_inv
XIA3 TN3 TA3 VDD VSS nf_inv
XNB0 TN0 BW20 TB0 VDD VSS nf_nor2
XNB1 TN1 BW20 TB1 VDD VSS nf_nor2
XNB2 TN2 BW20 TB2 VDD VSS nf_nor2
XNB3 TN3 BW20 TB3 VDD VSS nf_nor2
.ends nf_trimdec

* nf_trim4   the four binary trim units (1, 2, 4, 8 LSB, enables E0..E3) of a bank whose base part
*            is not switched (added for nf_bq3). In the Q = 6.51 cell a switch in series with a
*            capacitor damps as Q w0 Ron C_sw^2 / C (C_D) or w0 Ron C_sw^2 / C_O (C_O): a switched
*            base (0.78 of the capacitance) would need about 1 ohm, so nf_bq3's always-in bases are
*            plain MIMs and only the trim units and bank B sit behind switches.
.subckt nf_trim4 A B E0 E1 E2 E3 VSS cl=0.1p wpf=4e6
XU0 A B E0 VSS nf_capsw c={cl} wpf={wpf}
XU1 A B E1 VSS nf_capsw c={2*cl} wpf={wpf}
XU2 A B E2 VSS nf_capsw c={4*cl} wpf={wpf}
XU3 A B E3 VSS nf_capsw c={8*cl} wpf={wpf}
.ends nf_trim4
