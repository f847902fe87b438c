* nf_bias: constant-gm beta multiplier, the bias generator of one newel-follower channel.
* Ports: VDD VSS IREF. IREF SINKS 10 uA nominal (tt, 27 C, 1.2 V) through a cascoded NMOS copy of
* the loop current, from the PMOS diode of nf_mirror (the IREF pin sat at VDD - 0.44..0.53 V over
* the three corners).
*
* Loop: MN1 (1 unit) and MN2 (K = 8 units) share the NMOS gate line ng; R1 (rppd) in MN2's source
* sets V(nr) = I*R. With MN2's bulk on VSS, deep weak inversion gives V(nr) = UT*ln(K) (54 mV at
* 27 C; n drops out); at this density (MN1's gm/Id 21.9 at tt, against about 32 in deep weak
* inversion) the runs give 68.5 mV. The PMOS mirror MP3/MP4 (gate line pg) holds the two
* branches at 1:1, so the loop current is 10 uA in each branch and tracks UT/R: it rises with
* temperature and goes as 1/R with rppd's corner.
* MN2C cascodes MN2 so that MN2's V_DS (about 0.17 V) no longer follows VDD: an earlier cut
* without it moved v(nr) by +-1.5% over 1.14-1.26 V; with it, +-0.2% (and IREF +-0.4%).
*
* Reading the current: node nr is the top of R1 (MN2's source). v(nr)/R reads MN2's current,
* which is 1.6% below IREF at tt (IREF copies MN1, and the PMOS mirror holds MN1's branch a little
* above MN2's).
* R_NOMINAL_OHM = 6827
* NR_VOLTS_TT = 0.0682
*
* Runs: `make bias CORNER=tt|ss_cold|ff_hot` (design/bias.py, benches/bias.sp: nf_bias and
* nf_mirror alone, each output on a diode as its block loads it, .op at 1.14, 1.2 and 1.26 V;
* schematic), this cut:
*   tt, 27 C:             IREF 10.04 uA at 1.2 V, -0.25 / +0.24 % at 1.14 / 1.26 V; v(nr) 68.2 mV
*   ss, -20 C, rppd wcs:  IREF 7.54 uA, -0.28 / +0.26 %
*   ff, 85 C, rppd bcs:   IREF 13.53 uA, -0.32 / +0.29 %
*   nf_mirror's IB1 (and IB3, IBO) moves -0.35..-0.41 % / +0.33..+0.38 % over the same supplies.
* R1 alone: 6827 ohm at tt, 27 C (.op of the rppd alone at 68 mV).
* Not rerun on this cut (figures of the cut before MP3C, from decks not kept): IREF 8.46 uA at
* -20 C and 11.99 uA at 85 C (tt, 1.2 V); mismatch, 40 samples at tt, IREF sigma 1.7 %.

* Start-up leg: MS1A/MS1B (weak PMOS pull-up, gates on VSS) hold su near VDD while the loop is
* dead; MS3 then conducts from pg to ng, pulling the PMOS gate line down and the NMOS gate line
* up, and the loop's own gain (K > 1) takes over. Once ng carries current, MS2 (an MN1 copy at
* 1/8) pulls su to 8-17 mV, so MS3 has V_GS = su - ng < 0 and injects nothing. What the leg
* draws in the working state is the pull-up's current through MS2: 0.29 uA at tt, 27 C (0.34 uA
* at -20 C, 0.24 uA at 85 C). The start-up bench (benches/startup.sp) runs 1 us and 100 us ramps.
* With the injector cut (its drain on ng) that bench still started at tt (2.9 us) and ff_hot
* (0.3 us), from the ramp's coupling and leakage, and took 100.6 us at ss_cold: the leg is what
* makes start-up quick and sure at every corner; it is not shown to be needed at every corner.
*
* Output: MNO copies MN1 1:1 (same fingers); MNOC cascodes it. MNOC's gate vcb comes from
* MNB1 + MNB2, copies of MN1 and MNOC at 1/8 fed 1/8 of the loop current by MP5, so MNO's drain
* sits at MN1's V_GS (within 6 mV at tt, 1 mV at ss_cold, 12 mV at ff_hot) and the copy matches
* MN1 at every corner, whatever the IREF pin's level. vcb also biases MN2C.
*
* Sizes (fingers of 5 um for the matched devices, so every copy is a whole number of them):
*   MN1/MN2: L = 2 um, 2.5 uA per 10 um of width in MN1: gm/Id 21.9, weak to moderate inversion.
*   MP3/MP4: L = 4 um (PMOS r_o high enough that the 0.5 V difference in V_SD costs about 1%).
* Junction areas by the kit's finger formula (z1 = 0.34 um end, z2 = 0.38 um shared strip).
* Wire loads are estimates for a compact placement, until the block is drawn.
* Supply current at this block's VDD pin: 21.3 uA at tt, 1.2 V (20 uA loop, 1.25 uA vcb branch,
* 0.29 uA start-up sense); 16.1 uA at ss_cold, 28.7 uA at ff_hot. IREF's 10 uA is drawn through
* nf_mirror's VDD pin.

.subckt nf_bias VDD VSS IREF
* PMOS mirror of the loop, 1:1, 10 uA each; V_SG about 0.49 V at tt
XMP4 pg pg VDD VDD sg13_lv_pmos l=4u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMP3 x3 pg VDD VDD sg13_lv_pmos l=4u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* MP3C cascodes MP3, so that MP3's V_SD (the drain x3 at about pg's level) no longer follows VDD:
* with MP3 alone (V_SD 0.97 V against MP4's 0.49 V) the mirror ratio moved with the supply and
* IB1 moved +-0.48 % over 1.14-1.26 V at tt (design notes 56)
XMP3C ng vcpb x3 VDD sg13_lv_pmos l=1u w=40u ng=8
* vcpb = VDD - V_SG(MP4's density) - V_SG(MP3C's density): two PMOS diodes fed a 1/8 copy of MN1
XMPY1 y1 y1 VDD VDD sg13_lv_pmos l=4u w=5u ng=1
XMPY2 vcpb vcpb y1 VDD sg13_lv_pmos l=1u w=5u ng=1
XMNY vcpb ng VSS VSS sg13_lv_nmos l=2u w=5u ng=1

* NMOS pair 1:K = 1:8, weak to moderate inversion, L = 2 um
XMN1 ng ng VSS VSS sg13_lv_nmos l=2u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMN2 n2d ng nr VSS sg13_lv_nmos l=2u w=320u ng=64 as=62.3p ad=60.8p ps=354.92u pd=344.32u
* cascode of MN2: fixes MN2's V_DS against VDD
XMN2C pg vcb n2d VSS sg13_lv_nmos l=2u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* R = 6827 ohm at tt (260 ohm/sq, 26.3 squares plus heads); sets 10 uA at tt
XR1 nr VSS VSS rppd w=1u l=26.3u b=0
* output copy of MN1, 1:1, and its cascode (matched V_DS through vcb)
XMNO no ng VSS VSS sg13_lv_nmos l=2u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMNOC IREF vcb no VSS sg13_lv_nmos l=2u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* cascode bias: 1/8 copies, vcb = V_GS(MN1) + V_GS(MNOC) at equal densities
XMP5 vcb pg VDD VDD sg13_lv_pmos l=4u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNB2 vcb vcb nb VSS sg13_lv_nmos l=2u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNB1 nb nb VSS VSS sg13_lv_nmos l=2u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* start-up leg: weak pull-up (minimum W, longest L, two in series), sense, injector
XMS1A s1 VSS VDD VDD sg13_lv_pmos l=10u w=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1B su VSS s1 VDD sg13_lv_pmos l=10u w=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 su ng VSS VSS sg13_lv_nmos l=2u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMS3 pg su ng VSS sg13_lv_nmos l=1u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads
XCW1 ng VSS cparasitic c=20f
XCW2 pg VSS cparasitic c=10f
XCW3 nr VSS cparasitic c=5f
XCW4 n2d VSS cparasitic c=5f
XCW5 vcb VSS cparasitic c=10f
XCW6 no VSS cparasitic c=5f
XCW7 nb VSS cparasitic c=2f
XCW8 su VSS cparasitic c=2f
XCW9 x3 VSS cparasitic c=5f
XCW10 vcpb VSS cparasitic c=5f
XCW11 y1 VSS cparasitic c=2f
.ends nf_bias
