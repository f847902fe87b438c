# The drawn nf_bq3: layout notes (failures met, cause, fix)

What `layout/nf_bq3.py` does and why, and each failure met while building it, with the run that
showed it. Runs named "trial" are `signoff run signoff/nf_bq3.toml --only drc,lvs,pex[,faults]`
and `signoff extract` on a scratch copy of the repository whose cells/nf_bq3.spice is the schematic
named (scratch folders, not in the repository); "scratch AC deck" is a plain ngspice deck run by
`signoff sim` (not in the repository): nf_bq3 alone, IB an ideal 10 uA sink, inputs at 0.80 V CM
with a differential AC source, 0.2 pF per output, code 6, BW20 = 0 unless said; it prints the peak
of the differential response over its low-frequency value ("peak ratio", about Q for a high-Q
pole pair) and the frequency of the peak. Every figure below is from the extracted layout unless
it says schematic.

## Structure (by role)
- Floorplan, top to bottom: decoder rows, core rows, C_D array, C_D switch row, C_O array, C_O
  switch row; a channel of vertical Metal3 spines on the left for every net that leaves a block,
  except D, G2 and F of each side, whose spines (local spines) run beside their devices.
- A device row: PCell units on one baseline; gate and source bars below, drain bar above (Metal1),
  Metal1 stubs to Metal2 tracks, one track per net and direction; a tap strip (substrate or
  n-well) at the top and at the bottom of the row, outside the tracks. An NMOS row whose strips
  leave part of a device more than 19 um from both (LU_REACH: the kit's LU.b 20 um, 1 um in hand)
  gets p+ tie columns between its units, one at each end and at most 38 um apart, each joining
  the two strips (see 11).
- Pairs: ABBA along the row, a dummy (gate, source and drain shorted to the row's supply) at each
  end; a pair's own bias devices (the IB diode and its copies with MT, the NB diode with MS, the
  VPF diode with MF, the VBL replica with M2) sit in the middle of the pair's row.
- Each side's divider (RA, CA, CB, RB) is one chain in a row of its own, so that its G2 joint is
  a few um long. rppd longer than 25 um is drawn as an odd number of straight segments in series
  (b = 0), which LVS merges into one resistor.
- Capacitor arrays: every bank capacitor is an even number of units of one size (the unit of the
  schematic's parameters: ud and uo in the folded cut), each capacitor's units in pairs mirrored
  through the centre of its side's columns (common centroid), a dummy row at both ends of every
  column (shorted onto the column's top net) and a dummy column at both sides (on VSS). C_O: P and
  N columns interleaved P N N P ...; C_D: P columns left, N right, each side under one TopMetal1
  plate (least perimeter, see 3), its bus straight under its local spine.

## 1. PCell geometry under 0.3 um (trial on the first cut, its 0.22 um switch)
- Seen: Metal1 space and area errors (M1.b, M1.d) and an open source in LVS at the narrowest
  switches.
- Cause: under 0.3 um the PCell draws a dogbone (contact pads wider than the channel) with the
  fingers moved; the script had assumed the wide-device geometry.
- Fix: the script reads the strips, fingers and diffusion from the PCell it placed; finger widths
  under 0.3 um are rounded to 10 nm (the kit's trap), wider ones to 5 nm.

## 2. A dummy's supply made a wide track where a drain track should be (trial on the first cut)
- Seen: Metal2 spacing errors in a PMOS row: a 0.8 um wide track among the drain tracks.
- Cause: dummies carried their supply as a drain net, so the row drew a supply track above.
- Fix: a dummy has only a source terminal (its metal shorts gate and drain to it).

## 3. D's capacitance in the extraction
- Seen (trial on the folded first cut, 646951e): D 75-88 fF to VSS and 25 fF between DP and DN,
  against the schematic's 15 fF estimate.
- Cause: Magic gives a TopMetal1 edge about 0.03 fF/um to the substrate even over the Metal5
  bottom plate (a test of one 7.16 um unit: 0.90 fF from its top plate, of which 0.05 fF is area;
  a 70 um strip: 5.4 fF; widening Metal5 by 3 um beyond it: 4.5 fF), so 16 column strips a side
  cost about 60 fF; interleaved P and N strips coupled the two sides.
- Fix: C_D's sides in halves, each under one plate; the end dummies' Metal5 kept small; the D
  tracks and spines beside their devices; the two sides' tracks apart. Now (trial on 9463686) D
  has 67 fF (P) and 86 fF (N) to VSS and 8 fF between the sides. The N side is larger because its
  bus crosses the P half to reach its spine.

## 4. G2's capacitance sets the divider's ratio (trial on 646951e and 9463686)
- Seen: on 646951e the extracted peak ratio was 7.2 while G2P and G2N coupled by 30 fF (their
  tracks side by side), and 3.9 once the two sides' tracks were kept apart (the schematic without
  wire loads: 3.4). On the schematic (9463686 with
  its wire loads, scratch AC deck, tt) G2's load from 5 fF to 30 fF raises the peak ratio from
  6.26 to 7.43 and lowers the peak frequency from 9.54 to 9.23 MHz; D from 15 to 70 fF lowers it
  to 6.00, F from 15 to 80 fF raises it to 6.51, O from 30 to 400 fF to 6.31.
- Cause: the divider's capacitors are 100 fF (CA) and 45 fF (CB): a few tens of fF on G2 move its
  capacitive ratio away from its resistive one, and the loop's phase with it.
- Fix in the layout: each side's divider as one chain (RA, CA, CB, RB), the chains one above the
  other under the M2 row, G2's spine beside them: G2 now 22 fF (P) and 26 fF (N), 16-19 fF of it
  to VSS. Still open in the schematic: CB should take G2's extracted capacitance into account
  (scaling CA and CB up instead was tried on the schematic: CA x10, CB to 0.95 pF: the G2
  sensitivity goes (peak ratio 3.10 at 5 fF, 3.09 at 30 fF) but the divider then loads D and the
  peak ratio falls to 3.1, so it needs retuning either way).

## 5. A floating dummy made ngspice's operating point fail (trial on 9463686, ff_hot)
- Seen: at ff_hot the extracted cell's outputs sat 3 mV apart and its peak fell to 4.8 at
  6.8 MHz; the log showed "singular matrix" at a Metal5 node and failed gmin stepping.
- Cause: the arrays' dummy columns were shorted onto themselves and left floating: a node with
  only capacitors.
- Fix: the dummy columns go to VSS by a Metal5 line under each array. At ff_hot the extracted
  cell's operating point now converges by dynamic gmin stepping like the others.

## 6. Notches between via pads on one track (trial on 9463686)
- Seen: two Metal2 space errors in the C_O switch row, where a drop's via pad and a stub's via pad
  fell 0.1 um apart on one track.
- Fix: tracks as wide as a via pad (0.4 um), pitch 0.9 um.

## 7. The first cut's MIM area is over the kit's recommended total
- Seen (trial on the first cut c740656, signoff's DRC runs the kit's recommended rules): MIM.gR,
  178,400 um2 of MIM against 174,800.
- Cause: its C_O of 80 pF a side. The folded cut (9463686) has 123,500 um2 with the dummies.

## 8. The latest cut's MIM is over the kit's recommended total (trial on e9b7988)
- Seen: LVS matches, but DRC fails MIM.gR: 212,300 um2 of MIM against 174,800.
- Cause: the schematic's own capacitors are 207,600 um2 (311 pF both sides: uo = 929.4 fF, 160
  C_O units a side); the dummies add 4,700 um2. Its header still says 210 pF (18fc1e1's total).
- Not a layout fix: the schematic's total MIM must stay under 174,800 um2 less the dummies.

## Where the extracted cell departs from the schematic (trial on 18fc1e1)
- Scratch AC deck, extracted against the schematic with its own wire loads: 10 MHz mode, peak
  ratio 6.01 at 9.00 MHz against 6.48 at 9.54 (tt), 6.22 at 8.59 against 6.71 at 9.11 (ss_cold),
  5.46 at 9.32 against 5.85 at 9.99 (ff_hot); 20 MHz mode 5.49 at 16.96 MHz against 6.44 at 19.25
  (tt), 5.61 at 16.33 against 6.60 at 18.36 (ss_cold), 4.80 at 17.36 against 5.50 at 19.93
  (ff_hot). The mode ratio of the peak frequencies falls from 2.02 to 1.88 at tt.
- The extracted netlist without its wiring capacitors (the same ngspice deck, Cw lines removed)
  gives 6.39 at 9.53 MHz and 6.30 at 19.04 MHz: the devices as drawn match the schematic; the
  wiring moves the cell. Keeping only the wiring capacitors that touch D: 6.04 at 9.22 MHz (10 MHz
  mode), 5.78 at 18.39 (20 MHz mode); D and C_D's bottom plates: 5.24 at 17.56 (20 MHz mode);
  O alone 6.39 at 9.40 (10 MHz mode). F, the cascode nodes and SX move it by under 0.5 %.
- D now: 58 fF (P) and 72 fF (N) to VSS, 48 fF to O (the base's bottom plates under D's plate),
  5 fF between the sides. In the 20 MHz mode bank B's floating bottom plates add to D through C_B
  (its base's node: 28 fF to VSS, 42 fF to O, 40 fF to its neighbour's).
- Latest cut (e9b7988), tt: 6.13 at 9.11 MHz against 6.53 at 9.65 (10 MHz mode), 5.66 at 17.35
  against 6.48 at 19.26 (20 MHz mode).
- So the cell's capacitors (bank B above all, DR-11) have to be fitted on its extracted netlist.
- The N side's D is 14 fF above the P side's: its bus crosses the P half (3).

## 9. A Metal3 shield on O under the C_D array (scratch tuner runs, extracted)
- Seen: with bank B open (20 MHz mode) its bottom plates, floating on D, loaded D with their
  Metal5 and Metal4 capacitance to the substrate; D's plate over the array's gaps saw the
  substrate too.
- Fix: under each half of the C_D array a Metal3 comb (fingers 6 um at 7 um pitch, no plate over
  35 x 35 um) on that side's O, by a Metal2 line from O's spine. Base node to VSS 35 -> 13 fF; D to
  VSS 65/80 -> 49/64 fF (P/N), D to O up by 41 fF. Q at tt, code 6: +0.4 % (10 MHz mode), +1 %
  (20 MHz mode) before the refit; DRC clean, LVS matched.
- Latest cut (ud 29.44 fF, uo 738.9 fF, nbd 75, nbo 52, R2 6.51 um): MIM 162,800 um^2 with the
  dummies (MIM.gR: 174,800); D 45 fF (P) and 61 fF (N) to VSS, 102 fF to O. The N side's D still
  carries about 15 fF more than P's (its bus crosses the P half, 3): not changed in this cut.

## 10. The input neutraliser (design notes 40, 44)
- What: per side a cap_cmim of 1.0 pF (25.82 um square) from the other side's input to a switch
  node, and a 4 um NMOS from there to O, gate BWB (10 MHz mode only). The script needed no change
  to draw them: a capacitor whose plates are not D or O over a switch is a core capacitor, so the
  two land in the capacitor row above the named core rows and the two switches in the NMOS row of
  unnamed devices, on spines of the channel (INP, INN, OUTP, OUTN, BWB).
- Run (`make layout`, `signoff run signoff/nf_bq3.toml --only drc,lvs,pex` and `--only faults`,
  this cut): DRC clean (MIM.gR included: 164,200 um^2 of MIM, merged), LVS matched, the planted
  pair-gate fault caught by LVS (now on the devices, since INN keeps its spine through the
  neutraliser). The first cut's four capacitors (0.6 pF always, 0.4 pF switched) drew and
  matched the same way.
- Not done: the neutraliser sits far from M1 and the C_O array; its wiring is on O and the
  inputs, which the extraction counts, but the placement was not chosen for matching with M1's
  capacitance over process (the fit of design notes 40 is at tt).

## 11. Part of the C_O switches was out of the kit's LU.b reach
- Seen: LU.b read part by part (layout/latchup.py, now the last step of `make layout`) on the
  cut before the tie columns: 18 parts of N+ Activ out of reach, each a band 0.115 um tall across
  one C_O switch (y = -1051.8 to -1051.7 um, x = 45 to 138 um). signoff's DRC passed that cut:
  the kit's deck keeps only the N+ shapes that touch no grown tie, and the rest of each of these
  switches lies within reach of one strip or the other.
- Cause: the C_O switch row carries 18 drain tracks above its 10 um fingers and 10 gate and
  source tracks below, so its two strips' diffusions lie 40.1 um apart and the fingers cross the
  middle, where neither is within 20 um.
- Fix: Row.with_ties sets p+ columns (Tie) in a row whose strips alone leave part of a device
  more than 19 um away, and `make layout` prints each such row: by their strips alone the C_O
  switches reach 20.06 um and the C_D switches 19.76 um; those two rows now have tie columns (5
  and 2) and no other row needs them. A PMOS row out of that reach stops the script, which draws
  no n+ columns; none is (the kit's LU.a, which the maximal deck reads part by part, passes).
- Run (`make layout`, `signoff run signoff/nf_bq3.toml --only drc,lvs,pex` and `--only faults`,
  this cut): LU.b 0 parts out of reach, DRC clean (LU.a and LU.d1 of the maximal deck included),
  LVS matched, wiring 9853.1 fF before and 9853.6 fF after, the planted pair-gate fault caught by
  LVS. tests/test_latchup.py plants the rows without ties (tests/faults/layout_no_ties.patch) and
  the check lists the bands across the C_O switches again.
