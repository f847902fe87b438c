# Design review: the plan's findings and where the circuit stands

The findings DR-1 to DR-12 come from the review of the first plan ("Design review of the plan",
its table of findings). For each: the run that shows it and its result now. All results are
schematic ngspice runs on the kit's models; a run named `trim`, `noise`, `loop`, `hd3`, ... is
the sign-off bench of that name, started by `signoff run signoff/newel_follower.toml` (all
corners) or `make bench B=NAME C=CORNER` (one corner). Where a result says "not yet run" or
"missed", it stands in `signoff/pending`.

The second review of the plan (cases 1 to 4) is kept in its own document, "Second design review of
the plan".

| # | finding (short) | run that shows it | result now |
|---|---|---|---|
| DR-1 | C_D must join D to the same side's O, or a zero at Q w0 spoils ripple and attenuation | per-cell .ac slope -40 dB/dec from 3 f0 to 10 f0; the model bench's zero check | C_D joins D to the same side's O in all three cells. The model bench (clean-clone CI run of 920f509, tt): nf_bq3 -41.5 dB/dec in the 10 MHz mode with its drawn neutraliser (met), -32.0 in the 20 MHz mode (no neutraliser there: common-mode loop margin, design notes 44); nf_bq1 -31.5 / -26.6, nf_bq2 -31.3 / -16.2: the input's feed-forward to O (notes 36, 48, 51), not C_D's placement. Missed (pending: model_fc, bq3_neutraliser). The planted fault with C_D to ground (tests/faults/cd_bank_to_ground.patch, rewritten for nf_bq1's bank A of notes 46) moves the slope as DR-1 says |
| DR-2 | open banks must float (no low-impedance hold); switches need overdrive at ss_cold | trim: fc20/fc10 and fc at codes 0 and 15, both modes, every corner | open C_D units float on the off switch's leakage; C_D switches sit on the low side (O in N cells, PMOS on O in the P cell), C_O switches at the bottom plate. trim: fc20/fc10 = 1.95-2.02 at tt, 1.86-1.97 at ss_cold, 2.06-2.11 at ff_hot (2.00 +- 1% met only at tt, -20 C, 1.26 V); fc(code 0)/fc(code 15) = 1.66-1.80 (planned about 1.7) |
| DR-3 | headroom: every device V_DS - V_dsat >= 100 mV at ss_cold and ff_hot | hd3 prints min_vds_margin_mv; edge prints the band-edge margin | the probes were wrong twice and are mended: a drawn MOS's ends read in the extractor's order (notes 49) and bias diodes counted (notes 52). CI run of 920f509 (before note 52's fix): the hd3 bench's least margin -8.4 mV at tt and -40.3 mV at ss_cold on nf_bq1's bias (MND, a diode, and MNC, a copy: listed as bq1_vpc_copy), 12.6 mV at ff_hot; at the band edge (edge_headroom) -92.8 mV at ff_hot on nf_bq3's MSC: missed, listed |
| DR-4 | nf_bq3's Q rests on output conductances; cascode M1 and the source at D | trim prints nf_bq3's fitted Q in both modes at every point | the fold and the cascodes on MT and MS (notes 13, 15); CI run of 920f509: track_q3 -7.5 % at ff_hot, 85 C, 1.14 V and +6.6 % at ss_cold, the spread from the fold's pole at F rather than the output conductances (notes 42, 43): missed, listed |
| DR-5 | the mid-run BW20 change needs tones that follow the mode, a settling gap, whole-period FFTs | chansel at tt prints both windows | done as planned: 3 + 20 MHz, then 6 + 40 MHz after an inverter edge, 3 us discarded; sel10_db and sel20_db printed, sel_db the smaller: 60.8 dB at tt, at least 59.7 dB at every corner (met) |
| DR-6 | the loop bench must cover both modes and codes 0, 15 and the searched code | loop at every corner | done: DM and CM, both modes, codes 0, 15 and the searched code; least phase margins 58.2, 26.9 and 8.4 deg (floors 45, 20, 6), least gain margin 47.2 dB (met at every corner) |
| DR-7 | the cut-off rows must run at the supply and temperature extremes | trim rows at 4 points per corner | done by the locked `at`; the code is searched at 1.2 V / 27 C and held |
| DR-8 | a dead bias must void every bench | the planted start-up fault fails startup_state (and power) | every bench reads IREF across the beta multiplier's rppd and prints no figure below 5 uA; the planted fault (start-up leg reversed) is caught at every corner by the start-up state row and at tt by the power row (signoff's faults check). Cutting the leg did not show at tt, so the slip is a reversal (design notes, 8) |
| DR-9 | the noise split: later cells are boosted by 1/abs(H)^2 of those before | noise prints each block's share at every corner and both temperatures | printed (output noise power): nf_bq1 41-50%, nf_bq2 26-31%, nf_bq3 17-31%, nf_buf 2-5%; the band edge (6-10 MHz) holds most of the integral; 116-125 uVrms at -20 C, 184-193 at 85 C (missed hot) |
| DR-10 | f0 ratios within +-0.5%, Q3 +-4%; nf_bq2's PMOS gm must track | trim prints each cell's f0, Q and f0 ratio error | the three cells' trim laws matched (notes 50): at tt the ratios hold within +0.3 / +0.9 % from code 1 to 13; over the corners (CI run of 920f509) track_f0 -3.2..+4.8 %, from temperature and the rppd corner (notes 42, 47); track_q12 met (-2.9..+2.5 %); missed, listed |
| DR-11 | bank B must stand for each node's fixed capacitance | trim prints fc20/fc10 and per-cell f0 and Q in both modes | bank B is bank A scaled by its own factor for C_D and for C_O in each cell (bd, bo), set in the chain at tt |
| DR-12 | arithmetic of the budgets | the datasheet's error budget, from the runs | the datasheet's budget by cell is generated (docs/make_datasheet.py, nf/budget.py) from the clean-clone CI run of commit 87b802a: noise 138.0 uVrms worst (ss_cold, 85 C; limit 150), HD3 -57.6 dBc worst (nf_bq1 sets it; limit -40), cut-off error +2.85 % (10 MHz mode, ff_hot, -20 C, 1.26 V; predicted +4.16 %) and -3.53 % (20 MHz mode, ff_hot, 85 C, 1.14 V; predicted 0.00 %) against +-8 %: the prediction from the cells' fits does not yet hold to 1 % (pending: datasheet_budget) |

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
| DR-21 | rules 2 and 3 together cost more than the power budget | power; edge rows; nf_bq3's Q spread | confirmed: M2 would need 272-308 uA a side and MF 140 uA against 143 and 40 (nf_bq3's header); the band-edge rows yield to power and stay pending |
| DR-22 | noise at 85 C over budget | noise at 85 C, every corner, each block's share | nf_bq1 and nf_bq2 impedance-scaled: 96-126 uVrms for the two alone (scratch chain bench); the whole filter: the noise row in the README |
| DR-23 | cut-off budget: half an LSB at code 0 is +-2.4% | trim at codes 0 and 15 | restated in the plan's budget: quantisation +-2.4%, supply and temperature +-2.5%, mode ratio +-0.5%: +-5.4% of the +-8% |
