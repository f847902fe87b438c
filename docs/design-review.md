# Design review: the plan's findings and where the circuit stands

The findings DR-1 to DR-12 come from the review of the first plan ("Design review of the plan",
its table of findings). For each: the run that shows it and its result now. All results are
ngspice runs on the kit's models (nf_bq3 as its extracted layout in the sign-off's benches, the
other blocks schematic); a run named `trim`, `noise`, `loop`, `hd3`, ... is
the sign-off bench of that name, started by `signoff run signoff/newel_follower.toml` (all
corners) or `make bench B=NAME C=CORNER` (one corner). Where a result says "not yet run" or
"missed", it stands in `signoff/pending`.

The second review of the plan (cases 1 to 4) is kept in its own document, "Second design review of
the plan".

| # | finding (short) | run that shows it | result now |
|---|---|---|---|
| DR-1 | C_D must join D to the same side's O, or a zero at Q w0 spoils ripple and attenuation | per-cell .ac slope -40 dB/dec from 3 f0 to 10 f0; the model bench's zero check | C_D joins D to the same side's O in all three cells. The model bench (CI run): at tt -39.0 / -38.2 (nf_bq1), -38.8 / -39.5 (nf_bq2), -40.5 / -40.5 dB/dec (nf_bq3), 10 / 20 MHz mode: every cell within the check at tt; at ss_cold and ff_hot the neutralisers' MIM does not follow the feed-forward (DR-25). Missed (pending: model_fc). The planted fault with C_D to ground (tests/faults/cd_bank_to_ground.patch, nf_bq1's bank A) moves the slope as DR-1 says, but cannot be counted while the clean circuit misses (pending) |
| DR-2 | open banks must float (no low-impedance hold); switches need overdrive at ss_cold | trim: fc20/fc10 and fc at codes 0 and 15, both modes, every corner | open C_D units float on the off switch's leakage; C_D switches sit on the low side (O in N cells, PMOS on O in the P cell), C_O switches at the bottom plate. CI run: fc20/fc10 with each mode's searched code -0.43 % (tt), +0.77 % (ss_cold), +0.21 % (ff_hot) of 2 at the trim points; the code range covers every corner with one LSB to spare, not the crossings of passives against transistors (DR-29) |
| DR-3 | headroom: every device V_DS - V_dsat >= 100 mV at ss_cold and ff_hot | hd3 prints min_vds_margin_mv; edge prints the band-edge margin | the probes were wrong twice and are mended (notes 49, 52). CI run: the hd3 bench's least margin over the signal devices at the 1 MHz tone's peaks 28.5 mV (tt, nf_bq3's MS), 15.5 mV (ss_cold, nf_bq2's MALN), 7.2 mV (ff_hot, nf_bq3's MSC): under the plan's 100 mV, no row holds it; at the band edge (edge_headroom) -129.9 mV at ff_hot on nf_bq3's MSC: missed, listed |
| DR-4 | nf_bq3's Q rests on output conductances; cascode M1 and the source at D | trim prints nf_bq3's fitted Q in both modes at every point | the fold, then the regulated fold (notes 13, 15, 57-60); CI run: track_q3 -6.30 % at ss_cold, 85 C, 1.14 V and +7.87 % at ff_hot, -20 C, 1.26 V against +-3 (review DR-26): missed, listed |
| DR-5 | the mid-run BW20 change needs tones that follow the mode, a settling gap, whole-period FFTs | chansel at tt prints both windows | done as planned: 3 + 20 MHz, then 6 + 40 MHz after an inverter edge, 3 us discarded; sel10_db and sel20_db printed, sel_db the smaller: 59.3 dB at tt, at least 59.3 dB at every corner (CI run, met) |
| DR-6 | the loop bench must cover both modes and codes 0, 15 and the searched code | loop at every corner | done: DM and CM, both modes, codes 0, 15 and the searched code, and each booster's loop; least phase margins 61.8 / 26.8 / 7.97 deg over the three corners (CI run; floors 45, 20, 6; the probe breaks every finger of a drawn M2, design notes 80); least gain margin 46.4 dB (met) |
| DR-7 | the cut-off rows must run at the supply and temperature extremes | trim rows at 4 points per corner | done by the locked `at`; the code is searched at 1.2 V / 27 C and held |
| DR-8 | a dead bias must void every bench | the planted start-up fault fails startup_state (and power) | every bench reads IREF across the beta multiplier's rppd and prints no figure below 5 uA (a block's own dead bias line voids none: nf_bq2's was, notes 73, 74; pending bench_block_dead_state); the planted fault (start-up leg reversed) is caught at every corner by the start-up state row and at tt by the power row (signoff's faults check). Cutting the leg did not show at tt, so the slip is a reversal (design notes, 8) |
| DR-9 | the noise split: later cells are boosted by 1/abs(H)^2 of those before | noise prints each block's share at every corner and both temperatures | printed (output noise power), CI run: 94-111 uVrms at -20 C, 123-146 at 85 C (146.0 at ss_cold: met); the shares' values rest on ngspice's per-device totals, which the pending list questions (noise_block_shares) |
| DR-10 | f0 ratios within +-0.5%, Q3 +-4%; nf_bq2's PMOS gm must track | trim prints each cell's f0, Q and f0 ratio error | the three cells' trim laws matched (notes 50, 69); over the corners (CI run) track_f0 -2.66..+3.88 %, a process term in nf_bq3's ratio and the 20 MHz mode's law (notes 75, 77); track_q12 -1.97..+2.16 % (limit +-2 since DR-26): missed, listed |
| DR-11 | bank B must stand for each node's fixed capacitance | trim prints fc20/fc10 and per-cell f0 and Q in both modes | bank B is bank A scaled by its own factor for C_D and for C_O in each cell (bd, bo), set in the chain at tt |
| DR-12 | arithmetic of the budgets | the datasheet's error budget, from the runs | the datasheet's budget by cell is generated (docs/make_datasheet.py, nf/budget.py) from the CI run: the cut-off budget (the cells' fits, their departures at fc and the rest of the chain's droop) explains the measured fc error (the datasheet's table); noise 146.0 uVrms worst (ss_cold, 85 C; limit 150, met), HD3 -58.6 dBc worst (limit -40) |

## Review of the first whole circuit (DR-13 to DR-23)

The findings of the review of the first whole circuit ("Review of the first whole circuit" in the
plan's design review). Each with the run that shows it and its result in the second circuit.
"Sign-off run" is `signoff run signoff/newel_follower.toml` (and `signoff/nf_bq3.toml` for the
drawn cell) on this step's circuit, nf_bq3 as its extracted layout; its figures stand in the
README's results table and, where missed, in `signoff/pending`. "Scratch" runs are the designers'
own decks, not in the repository; each is named in the cell header or design note it comes from.

| # | finding (short) | run that shows it | result now |
|---|---|---|---|
| DR-13 | nf_bq3's cascoded unfolded stack leaves saturation hot at 1.14 V; the band-edge tone compresses | trim (nf_bq3's in-situ Q at every point), edge rows, hd3's min_vds_margin_mv | nf_bq3 folded (MT, MTC, M1 into F, MF into D, MS, MSC, M2 on D; header and design notes 12-22). Alone and extracted, its Q is within +-1.5% in the 10 MHz mode at the three corners; the 20 MHz mode misses at ss_cold (+5.2%) and ff_hot (-6.6%) (nf_bq3.toml's bq3 row, sign-off run; notes 32). The band-edge rows: see the README; rule 2's currents (M2 about 0.3 mA a side) do not fit the power budget (nf_bq3's header, rule 2) |
| DR-14 | nf_bq2's f0 does not track nf_bq1's | trim: the project's rows track_f0, track_q12, track_q3, f0_supply | nf_bq1 and nf_bq2 folded, M1 and M2 at the densities that track, local copies at their diodes' V_DS, the mirror's PMOS copies cascoded (notes 23-27); nf_bq1's trim law and plain bases (notes 45, 46); the trim laws matched (notes 50). CI run of 920f509: track_q12 met; track_f0 +4.8 %, track_q3 -7.5 %, f0_supply +0.61 %: missed, listed |
| DR-15 | switches single fingers up to 160 um, outside the model | a product test (tests/test_devices.py, nf.devices) on ngspice's expansion; trim prints ripple at codes 0 and 15 | every MOS at most 10 um a finger, switches' ng computed (nf_bank); the test passes on the cells. ripple_codes is a project row (README) |
| DR-16 | nf_bq3's Q in the 20 MHz mode low | bq3 (nf_bq3 alone, extracted) and trim | bank B's C_D and C_O counts set apart on the extracted cell (nbd 77, nbo 49 with the neutraliser, notes 40, 44): 6.56 at tt (Q centred between the corners, notes 43); the bq3 row -5.2 % at ff_hot and +7.0 % at ss_cold: the spread is open (DR-4) |
| DR-17 | figures taken from a transient-fallback operating point | every command bench fails on ngspice's 'Transient op' lines (nf/ngspice.py); signoff's note on the plain decks | a dead state of nf_mirror's new cascode bias removed, and rshunt = 10 Gohm from every node (open switches' bottom plates) made the operating point converge at every point tried (design notes 29) |
| DR-18 | source degeneration alone cannot give rule 2 with O at 0.3-0.4 V | nf_bq3's level table; edge_headroom | tried as planned (a compensated divider, k 0.3-0.5): its corner fell in the band and spread Q from 5.7 to 7.7 (notes 14); M2's gate is on D (k = 1) with light degeneration |
| DR-19 | a degenerated MT and a cascoded MS leave D no window | nf_bq3's level table; edge_headroom | MT undegenerated; MS and MT cascoded after all: the kit's NMOS output conductance cost 12% of Q with a single MS (notes 15). D's window at ff, 85 C, 1.14 V is not met (nf_bq3's header) |
| DR-20 | nf_bq2's PMOS M2 has 0.12 V of V_SD at 1.14 V | hd3's min_vds_margin_mv; trim's nf_bq2 ratio | the NMOS M2 with a fixed PMOS source was tried and set the noise (notes 24); nf_bq2 folded with its PMOS M2 at O instead, 89 mV at ff 85 C 1.14 V without signal (nf_bq2's header) |
| DR-21 | rules 2 and 3 together cost more than the power budget | power; edge rows; nf_bq3's Q spread | M2 still cannot carry the edge tone's current (edge rows pending). nf_bq3's fold now carries 60 uA against 40 (notes 79): a 200 mVppd burst no longer leaves it oscillating; CI run: recover rows met, 0.000012 mVpp at worst |
| DR-22 | noise at 85 C over budget | noise at 85 C, every corner, each block's share | nf_bq1 and nf_bq2 impedance-scaled: 96-126 uVrms for the two alone (scratch chain bench); the whole filter: the noise row in the README |
| DR-23 | cut-off budget: half an LSB at code 0 is +-2.4% | trim at codes 0 and 15 | restated in the plan's budget: quantisation +-2.4%, supply and temperature +-2.5%, mode ratio +-0.5%: +-5.4% of the +-8% |

## Review of the drawn core (DR-24 to DR-32)

The findings of the review of the drawn core ("Review of the drawn core" in the plan's design
review), each with the run that shows it and its result on this step's circuit: nf_bq3 with a
regulated fold, redrawn and extracted; nf_bq2 with a regulated fold, impedance-scaled for noise;
nf_bq1 refitted (design notes 57-78); nf_bq3's fold current raised (design notes 79). "CI run" is the project's `.ci/run` on a clean clone of
commit 10350f1 (2026-12-26, 05:05-05:54 UTC, exit 0; the circuit of 08582b3 with nf_bq3's substrate tie columns, design notes 82: `signoff run signoff/newel_follower.toml`
and `signoff run signoff/nf_bq3.toml`;
nf_bq3 as its extracted layout, the other blocks schematic, ngspice 45, the kit's corner models).
"Cell bench" is `make cell C=nf_bqN CORNER=...` (nf/cell.py, benches/cell.sp). Where a result
misses, the row stands in `signoff/pending` with its attempts.

| # | finding (short) | run that shows it | result now |
|---|---|---|---|
| DR-24 | at the trim point the filter read 1.33 dB: nf_bq2 departs -1.06 dB from its section at 0.95 fc | trim: ripple at the trim point (ripple_trim) and each cell's departure at 0.95 fc, both modes, every corner | nf_bq2's M1 at L 0.25 um with about a fifth of the first cut's gate capacitance per unit of Gms1, its fold regulated and made fast, C_Dg halved (notes 61, 62); cells refitted on design, no target moved (notes 72, 77). CI run: at tt 0.73 dB (10 MHz mode) and 0.71 dB (20 MHz mode) against 0.6; nf_bq2 departs -0.30 / -0.48 dB at 0.95 fc at tt (-0.33 / -0.45 at ss_cold, -0.26 / -0.47 at ff_hot), nf_bq3 within 0.07 dB, nf_bq1 within 0.2 dB at tt. Missed: ripple_trim, pending |
| DR-25 | the fold's delay τ_F feeds forward (slopes), lifts Q (1/Q = 1/Q0 - ω0 τ_F) and spreads it over temperature | model bench: each cell's slope from 3 f0 to 10 f0, both modes; trim's track_q3; the bq3 row; the booster's return ratio in the loop bench | nf_bq3's fold held by a booster per side (MB, 30 uA at tt), MTC gone (notes 57-60); ω0 τ_F at most 0.0012 in the 20 MHz mode on the extracted cell (cell bench, nf_bq3's header; budget 0.012). CI run: slopes at tt -39.0 / -38.2 (nf_bq1), -38.8 / -39.5 (nf_bq2), -40.5 / -40.5 (nf_bq3; 10 / 20 MHz mode), all within the check at tt; at ss_cold nf_bq1 -36.1 / -33.4, nf_bq2 -36.9 / -36.9, nf_bq3 -42.8 (20 MHz mode); at ff_hot nf_bq1 -42.8 / -44.9, nf_bq2 -43.8 (20 MHz mode): the MIM neutralisers do not follow the MOS capacitance they cancel. track_q3 -6.30 % (ss_cold, 85 C, 1.14 V) to +7.87 % (ff_hot, -20 C, 1.26 V) against +-3 (-3.33..+3.67 % before design notes 79's cut); bq3 row +0.58..+3.78 %. Booster loops (the least over modes and codes, DM / CM): nf_bq3 56.2 / 59.6 deg at tt, 54.4 / 57.6 at ff_hot, 59.0 / 62.6 at ss_cold; nf_bq2 58.9 / 64.1, 58.9 / 64.1, 62.7 / 68.3 deg, unity gain 249-398 MHz. Missed: model_fc, track_q3, bq3_q, pending |
| DR-26 | the plan's ripple split stacked to 1.66 dB | trim's tracking rows at the split's limits | the project's rows follow the split: track_f0 +-0.5 %, track_q12 +-2 %, track_q3 +-3 %, in signoff/newel_follower.toml and nf_bq3's own row (+-3 %). CI run: track_f0 -2.66..+3.88 %, track_q12 -1.97..+2.16 %, track_q3 -6.30..+7.87 %: missed, pending; the f0 ratios' process term and the 20 MHz mode's trim law are analysed in design notes 75 |
| DR-27 | the model's ripple was 0.5-1.0 dB flatter than the transistors' | model bench: model_ripple_err_db at every corner and mode | printed. CI run: -0.21 dB at tt against +-0.2; at ss_cold and ff_hot the slope check stops the bench (its runs print +0.15 and +0.34 dB): nf_bq2's departure near fc, which the model's second-order sections do not hold. Missed, pending (model_ripple_err) |
| DR-28 | level tables and damping figures came from scratch decks | the cell bench at ss_cold and ff_hot reproduces each header's table | the cell bench (`make cell C=nf_bqN CORNER=ss_cold`, `ff_hot`; `EXTRACTED=` for the drawn nf_bq3) prints each cell's level table at 1.14 V, input CM +-50 mV, V_DS - V_dsat of every device, its code searched alone, f0, Q and slope in both modes, rule 3's damping terms and τ_F; every cell header's table and alone figures name it, and figures of earlier cuts moved to the design notes. Rerun on this step's final cells: see the cell headers (each names its commands) |
| DR-29 | the code searched in the 10 MHz mode and held: the mode ratio off by up to 3 %; ss landed on code 0 | trim: fc20/fc10 at the trim point and the searched codes; crossings print the codes | the code is searched per mode, as a receiver's calibration does, and stated in the datasheet (its Trim section). CI run: codes 6 / 6 (tt), 1 / 1 (ss_cold), 14 / 13 (ff_hot), at least one LSB inside 0..15 at every corner (trim_code_margin, met); at the crossings of passives against transistors the codes reach 15 and 0 (`make crossings` on this circuit; pending: corner_crossings, design notes 79); fc20/fc10 at the trim point with each mode's code -0.43 % (tt), +0.77 % (ss_cold), +0.21 % (ff_hot); with the 10 MHz mode's code held in both, -0.46, +1.13, -2.34 % |
| DR-30 | buying Q back with C_O takes nf_bq3 over the kit's MIM recommendation | the drawn cell's DRC; the damping terms in nf_bq3's header | Q0 from the damping and the regulated fold, not from C_O: nf_bq3's MIM as drawn 139,965 um^2 (`make mim` after `make layout`) against the kit's 174,800 for the cell; DRC zero errors, LVS matched (CI run, signoff/nf_bq3.toml). The channel's MIM (0.62 mm^2, `make mim`) stays over the kit's whole-chip figure: pending (mim_area), stated in the datasheet |
| DR-31 | shared gate lines held only by a resistor: a CM pole near 20 MHz | loop: nf_bq3's CM margin in both modes, every corner | nf_bq3's IB, NB and VNC each bypassed by 1 pF of cap_cmim; nf_bq2's IB, PB and VNC by MOS gates; the neutraliser in both modes. The loop probe now breaks every M2 finger (notes 80). CI run: nf_bq3's least margin 7.97 deg (ss_cold: DM in the 10 MHz mode and CM in the 20 MHz mode, both 7.97), DM and CM within 1 deg; floor 6 deg, met |
| DR-32 | nf_bq3's M1 in triode at ff, 85 C, 1.14 V, input CM +50 mV | the cell bench's level table at that point; hd3's min_vds_margin_mv | MTC gone with the held fold; F at 0.853 V there. Cell bench (nf_bq3's header, schematic): M1 +145 mV, MT +109 mV at ff, 85 C, 1.14 V, CM +50 mV (met); below 100 mV: MS +23..+32 mV, MSC +45..49 mV, MNB +57 mV (D's window). CI run: hd3's least V_DS margin over every signal device at the 1 MHz tone's peaks 28.5 mV (tt, nf_bq3's MS), 15.5 mV (ss_cold, nf_bq2's MALN), 7.2 mV (ff_hot, nf_bq3's MSC): no row holds it; rule 1 of the plan, 100 mV, not met |
| notes 81 | 10 MHz mode misses at ss, -20 C, 1.2 and 1.26 V | trim: ripple_10m_cold | 1.70 / 1.58 dB, unmet: nf_bq3's sink copy; removing it took codes to the range's ends, lost ripple_20m |
