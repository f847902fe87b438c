* nf_mirror: mirror tree of one newel-follower channel. It carries currents, not voltages: each
* using block has its own diode.
* Ports: VDD VSS IREF IB1 IB2 IB3 IBO
*   IREF: PMOS diode MPD; receives the 10 uA that nf_bias sinks.
*   IB1, IB3, IBO: 10 uA each, SUNK by cascoded NMOS outputs from the using block's PMOS diode
*                  (pin at VDD - 0.35..0.7 V).
*   IB2: 10 uA SOURCED by a PMOS output into nf_bq2's NMOS diode (pin at 0.3..0.7 V).
*
* NMOS outputs: MPI copies IREF at 1/2 into the NMOS diode MND (5 uA); MN1/MN3/MNO are 2x MND,
* cascoded by MN1C/MN3C/MNOC. The cascode gate vcn = V_GS(MNV1) + V_GS(MNV2), 1/8 copies of MND's
* and the cascodes' densities fed 1.25 uA by MPV, so each output's V_DS equals MND's V_GS (within
* 5-20 mV, the cascodes' drain-induced shift) at every corner. The outputs run at low density
* (1.25 uA per 10 um at L = 4 um) so that V_GS stays at 0.15-0.26 V and the lowest pin level
* (0.44 V at 1.14 V) still leaves the cascode in saturation.
* MPIC, a PMOS diode in series under MPI, brings MPI's V_SD down to about MPD's (0.5 V). With
* the cascodes lengthened from 1 to 2 um, it took the NMOS outputs at tt from +1.2..+2.2% of IREF
* to -0.1..+1.0% in the runs.
* IB2: MPB2 = MPD, L = 4 um; PMOS r_o is high enough without a cascode (+1.2%..-0.4% over
* 0.3..0.7 V in the runs).
*
* Runs: `make bias CORNER=tt|ss_cold|ff_hot` (design/bias.py, benches/bias.sp: nf_bias driving
* IREF, each output on a diode as its block loads it, .op at 1.14, 1.2 and 1.26 V; schematic),
* with nf_bias's cascoded loop mirror (design notes 56). Each copy over IREF at 1.2 V, and its
* shift over 1.14 / 1.26 V against 1.2 V:
*   tt, 27 C:             IB1 = IB3 = IBO 1.0068, IB2 1.0001; IB1 -0.35 / +0.33 %, IB2 -0.27 / +0.25 %
*   ss, -20 C, rppd wcs:  IB1 1.0034, IB2 0.9996; IB1 -0.40 / +0.37 %, IB2 -0.31 / +0.28 %
*   ff, 85 C, rppd bcs:   IB1 1.0126, IB2 1.0006; IB1 -0.41 / +0.38 %, IB2 -0.34 / +0.31 %
* (the three NMOS outputs are identical devices and read the same without mismatch). The pins sat
* at IB1 0.76-0.89 V and IB2 0.16-0.28 V on those loads. The copies' spread over the pin ranges
* (IB1/IB3/IBO at VDD - 0.35..0.7 V, IB2 at 0.3..0.7 V) and their mismatch (sigma 0.78-0.84 % for
* the NMOS copies over 40 seeds at tt) were run on an earlier cut, from decks not kept, and not
* rerun here.
* Supply current at this block's VDD pin, by its branches' design currents: 27.5 uA (IREF 10, IB2
* 10, MND 5, vcn 1.25, vcp 1.25);
* the 30 uA of IB1, IB3 and IBO is drawn through the using blocks. With nf_bias and the four
* outputs on diode loads (the bias bench above), the whole draw from VDD is 80.7 uA at tt,
* 60.5 uA at ss_cold and 109.2 uA at ff_hot (at 1.2 V).
* Junction areas by the kit's finger formula (z1 = 0.34 um end, z2 = 0.38 um shared strip).
* Wire loads are estimates: IREF's and each output's route to its block, until drawn.

.subckt nf_mirror VDD VSS IREF IB1 IB2 IB3 IBO
* input diode, 10 uA, V_SG 0.49 V at tt (leaves nf_bias's cascode 0.32 V at ss_cold, 1.14 V)
XMPD IREF IREF VDD VDD sg13_lv_pmos l=4u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* IB2 source, 1:1 with MPD
XMPB2 nb2 IREF VDD VDD sg13_lv_pmos l=4u w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMPB2C IB2 vcp nb2 VDD sg13_lv_pmos l=1u w=40u ng=8
* 1/2 copy into the NMOS diode, with a series PMOS diode to match MPD's V_SD
XMPI npi IREF VDD VDD sg13_lv_pmos l=4u w=20u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMPIC nd vcp npi VDD sg13_lv_pmos l=1u w=20u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* PMOS cascode bias vcp = VDD - V_SG(MPD's density) - V_SG(the cascodes' density): two PMOS diodes
* fed 1.25 uA by MNX, a copy of MNV1 (on nv, which MPV feeds from IREF directly). MNX first copied
* MND, whose current comes through MPIC, whose gate is vcp: a loop with a state at zero current,
* where the whole filter's operating point fell at ss, -20 C (IB1 and IB2 dead; design notes 29). MPIC and MPB2C, on vcp, hold MPI's and MPB2's V_SD at MPD's,
* so the copies no longer follow VDD (with MPIC a diode, MPI's current moved +1.25% over
* 1.14-1.26 V and IB1 +1.42%; with the cascode +0.84% and +1.02%, the rest is the core's +0.56%)
XMPX1 nx1 nx1 VDD VDD sg13_lv_pmos l=4u w=5u ng=1
XMPX2 vcp vcp nx1 VDD sg13_lv_pmos l=1u w=5u ng=1
XMNX vcp nv VSS VSS sg13_lv_nmos l=4u w=10u ng=1
* 1/8 copy for the cascode bias
XMPV vcn IREF VDD VDD sg13_lv_pmos l=4u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* internal NMOS diode, 5 uA
XMND nd nd VSS VSS sg13_lv_nmos l=4u w=40u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* cascode bias stack: MNV1 at MND's density, MNV2 at the cascodes' density
XMNV2 vcn vcn nv VSS sg13_lv_nmos l=2u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNV1 nv nv VSS VSS sg13_lv_nmos l=4u w=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* NMOS outputs, 10 uA each, 2x MND, cascoded
XMN1 n1 nd VSS VSS sg13_lv_nmos l=4u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMN1C IB1 vcn n1 VSS sg13_lv_nmos l=2u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMN3 n3 nd VSS VSS sg13_lv_nmos l=4u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMN3C IB3 vcn n3 VSS sg13_lv_nmos l=2u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMNO no nd VSS VSS sg13_lv_nmos l=4u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMNOC IBO vcn no VSS sg13_lv_nmos l=2u w=80u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* estimated wire loads: routes to nf_bias and to each block, internal lines
XCW1 IREF VSS cparasitic c=20f
XCW2 IB1 VSS cparasitic c=30f
XCW3 IB2 VSS cparasitic c=30f
XCW4 IB3 VSS cparasitic c=30f
XCW5 IBO VSS cparasitic c=30f
XCW6 nd VSS cparasitic c=10f
XCW7 vcn VSS cparasitic c=10f
XCW8 npi VSS cparasitic c=2f
XCW9 nv VSS cparasitic c=2f
XCW10 n1 VSS cparasitic c=3f
XCW11 n3 VSS cparasitic c=3f
XCW12 no VSS cparasitic c=3f
.ends nf_mirror
