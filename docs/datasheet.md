# newel-follower datasheet

**Generated file: do not edit.** Written by `docs/make_datasheet.py` from the sign-off run `signoff run signoff/newel_follower.toml` (report build/signoff/newel_follower/report.json, sha256 44cbe0043613, written 2026-12-26 05:51 UTC, signoff 1.6c, verdict **OPEN**) and its bench folders, and from `signoff run signoff/nf_bq3.toml` (report sha256 aec64e8ae8b5). Every figure below is from ngspice on the kit's models with nf_bq3 extracted; nf_bank, nf_bias, nf_bq1, nf_bq2, nf_buf, nf_mirror schematic, as the run simulated them; none is from the model. The results and budget tables are generated from the run's files, not typed; the pins, levels and operating range are typed in the script (the cells' headers and the specification).

## What it is

A sixth-order 0.5 dB Chebyshev-I baseband low-pass filter: one channel (I or Q) of an 802.11ax receiver, on IHP SG13G2 at 1.2 V. Three fully differential super source-follower biquads (nf_bq1, nf_bq2, nf_bq3: f0 0.381 / 0.738 / 0.972 fc, Q 0.684 / 1.810 / 6.51), a beta-multiplier bias (nf_bias), a mirror tree (nf_mirror) and a source-follower output buffer (nf_buf). Cut-off 10 or 20 MHz (BW20), trimmed by a 4-bit capacitor code (TRIM<3:0>).

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 1.14 to 1.26 V |
| INP, INN | differential input, common mode 0.80 V, from a 200 ohm differential source |
| OUTP, OUTN | differential output, 2 pF a side |
| BW20 | 0: 10 MHz mode, 1: 20 MHz mode (static CMOS level) |
| TRIM3..TRIM0 | capacitor trim code, binary; code 0 is the least capacitance (highest cut-off) |

## Levels

From the cells' headers, whose tables come from the cell bench (`make cell C=nf_bqN CORNER=ss_cold` and `CORNER=ff_hot`, schematic; 1.14 V, each cell at its input's CM and +-50 mV about it), and nf_buf's header; not from this run:

| node | level at 1.14 V: ss, -20 C / ff, 85 C |
|---|---|
| INP/INN (nf_bq1's input, N) | 0.80 V common mode (0.75 to 0.85 V in the cell bench) |
| nf_bq1 out (O1) | 0.347 to 0.434 V / 0.457 to 0.542 V |
| nf_bq2 out (O2, P cell) | 0.806 to 0.905 V / 0.770 to 0.869 V |
| nf_bq3 out (O3, N cell) | 0.330 to 0.416 V / 0.479 to 0.563 V (alone, from an ideal source at 0.82 V +-50 mV) |
| IREF | 10 uA from the beta multiplier, one 10 uA copy into each block's diode |

In the whole filter at the sign-off corners, from this run's operating points (the offset bench: input common mode 0.80 V, 10 MHz mode, code 6, over its mismatch samples; nf_bq3 extracted, rest schematic):

| node | level at the sign-off corners |
|---|---|
| nf_bq3 out (O3, nf_buf's input) | 0.465 to 0.474 V at tt, 0.398 to 0.408 V at ss_cold, 0.529 to 0.538 V at ff_hot |
| OUTP/OUTN common mode (nf_buf, P follower) | 0.863 to 0.871 V at tt, 0.866 to 0.873 V at ss_cold, 0.848 to 0.856 V at ff_hot |

## Operating range

The specification's: supply 1.14 to 1.26 V, -20 to 85 C; source 200 ohm differential, load 2 pF a side; signal up to 200 mVppd differential at 1 MHz (the HD3 row); nearer the band edge a 200 mVppd tone is compressed (the edge rows, pending); after a burst at 0.95 fc (200 mVppd at every corner, 70 mVppd at ss_cold) the filter comes back to rest in both modes at every point run (ff_hot, ss_cold, tt; the recover rows); trim code chosen at 1.2 V and 27 C for the process corner in each mode (as a receiver's calibration does: the 10 MHz mode's code and the 20 MHz mode's, each loaded with BW20) and held across supply and temperature (the codes: Trim, below). Corners run: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, rppd and MIM wcs), ff_hot (ff, 1.26 V, 85 C, bcs); the frequency rows also at 1.14 and 1.26 V, -20 and 85 C of each corner, the noise row at -20 and 85 C, the 10 MHz mode's ripple at ss_cold, -20 C also at 1.2 V, and both modes' ripple at each corner's trim point (1.2 V, 27 C, the trim bench's search).

Passband ripple to 0.95 fc. The 10 MHz mode (ripple_10m, ripple_10m_cold and the trim bench's trim point, pending) misses 1.5 dB with ss_cold's process: at -20 C at every supply (1.14 V 1.90 dB, 1.2 V 1.70 dB, 1.26 V 1.58 dB); at 27 C at every supply (1.2 V, the trim point, 1.74 dB; 1.14 V and 1.26 V also over 1.5 dB); at 85 C, 1.14 V (1.68 dB), holding at 1.26 V (1.31 dB). The 20 MHz mode (ripple_20m and the trim bench's trim point) meets 1.5 dB at every point run.

## Trim

The codes the trim bench searched at 1.2 V and 27 C for each corner's process, one for each mode (the 20 MHz mode's walked from the 10 MHz mode's), and the mode ratio at the trim point with each mode's code and, for comparison, with the 10 MHz mode's code held in both (review DR-29). Same run.

| corner | code, 10 MHz mode | code, 20 MHz mode | least distance from 0 or 15 (LSB) | fc20/fc10 at the trim point | its error against 2 (%) | with the 10 MHz code held (%) |
|---|---|---|---|---|---|---|
| tt | 6 | 6 | 6 | 1.9914 | -0.43 | -0.46 |
| ss_cold | 1 | 1 | 1 | 2.0154 | +0.77 | +1.13 |
| ff_hot | 14 | 13 | 1 | 2.0042 | +0.21 | -2.34 |

## Results at every corner

Each row of the configuration (`signoff/newel_follower.toml` and the locked rows it includes): its limit, the worst figure over every point and where (the report's), the worst at each corner (from the run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma and mean + 3 sigma), the report's status of the row (met; missed; not measured; (pending): the row stands in signoff/pending; stretch rows gate nothing) and the view simulated. Run: `signoff run signoff/newel_follower.toml`, report sha256 44cbe0043613.

| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|
| fc_10m: -3 dB cut-off after trim, 10 MHz mode, extracted core | 9.2 to 10.8 MHz | 9.695 MHz | ss_cold, 85 C, 1.14 V | 10.15 | 9.695 | 10.16 | met | nf_bq3 extracted, rest schematic |
| fc_20m: -3 dB cut-off after trim, 20 MHz mode, extracted core | 18.4 to 21.6 MHz | 19.55 MHz | ss_cold, 85 C, 1.14 V | 19.64 | 19.55 | 20.41 | met | nf_bq3 extracted, rest schematic |
| ripple_10m: passband ripple peak to peak up to 0.95 fc, 10 MHz mode | at most 1.5 dB | 1.904 dB | ss_cold, -20 C, 1.14 V | 0.8369 | 1.904 | 0.8906 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_20m: passband ripple peak to peak up to 0.95 fc, 20 MHz mode | at most 1.5 dB | 1.289 dB | ff_hot, -20 C, 1.14 V | 0.8214 | 0.9237 | 1.289 | met | nf_bq3 extracted, rest schematic |
| atten_10m: attenuation at 2 fc below the DC gain, 10 MHz mode | at least 45 dB | 54.4 dB | ss_cold, 85 C, 1.14 V | 55.14 | 54.4 | 56.05 | met | nf_bq3 extracted, rest schematic |
| atten_20m: attenuation at 2 fc below the DC gain, 20 MHz mode | at least 45 dB | 53.33 dB | ss_cold, 85 C, 1.26 V | 54.53 | 53.33 | 55.94 | met | nf_bq3 extracted, rest schematic |
| noise: input-referred noise 10 kHz to 10 MHz, 10 MHz mode, from .noise | at most 150 uVrms | 146 uVrms | ss_cold, 85 C | 129.3 | 146 | 122.5 | met | nf_bq3 extracted, rest schematic |
| noise_stretch: stretch: input-referred noise 10 kHz to 10 MHz | at most 100 uVrms | 146 uVrms | ss_cold, 85 C | 129.3 | 146 | 122.5 | stretch, missed | nf_bq3 extracted, rest schematic |
| hd3: HD3, 200 mVppd differential at 1 MHz, 10 MHz mode | at most -40 dBc | -58.61 dBc | ss_cold | -63.63 | -58.61 | -67.86 | met | nf_bq3 extracted, rest schematic |
| hd3_stretch: stretch: HD3, 200 mVppd differential at 1 MHz | at most -50 dBc | -58.61 dBc | ss_cold | -63.63 | -58.61 | -67.86 | stretch, met | nf_bq3 extracted, rest schematic |
| offset: differential output offset, mean +- 3 sigma of 30 mismatch samples | -20 to 20 mV | -5.1 mV | ff_hot, 3sigma of 30 samples | -4.378 | -4.347 | -5.1 | met | nf_bq3 extracted, rest schematic |
| power: supply power, each mode, from a transient | at most 2.4 mW | 2.365 mW | tt | 2.365 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel_tt: channel selection in a transient of the whole filter, typical corner | at least 45 dB | 59.34 dB | tt | 59.34 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel: channel selection in a transient of the whole filter, every corner | at least 45 dB | 59.34 dB | tt | 59.34 | 60.41 | 59.55 | met | nf_bq3 extracted, rest schematic |
| loop_bq1: phase margin of the local loops of the Q 0.684 cell | at least 45 deg | 61.83 deg | tt | 61.83 | 61.85 | 63.1 | met | nf_bq3 extracted, rest schematic |
| loop_bq2: phase margin of the local loops of the Q 1.810 cell | at least 20 deg | 26.79 deg | tt | 26.79 | 26.92 | 27.05 | met | nf_bq3 extracted, rest schematic |
| loop_bq3: phase margin of the local loops of the Q 6.51 cell | at least 6 deg | 7.972 deg | ss_cold | 8.212 | 7.972 | 8.548 | met | nf_bq3 extracted, rest schematic |
| loop_gain_margin: gain margin of every local loop | at least 10 dB | 46.4 dB | ff_hot | 47.67 | 48.94 | 46.4 | met | nf_bq3 extracted, rest schematic |
| startup_time: bias current within 2% of its final value, after VDD reaches 95%, fast and slow ramps | at most 10 us | 1.19 us | ss_cold | 0.6581 | 1.19 | 0.2933 | met | nf_bq3 extracted, rest schematic |
| startup_state: bias current after a supply ramp over that of a run started in the working state | 0.98 to 1.02 | 1  | tt | 1 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_fc: -3 dB frequency of the SystemVerilog model against the transistors, each mode and simulator | -3 to 3 % | no figure | 2 of 3 runs gave no value: at ss_cold, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_10m: 200 mVppd at 0.95 fc, 10 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -5.56 dB | ss_cold | -4.366 | -5.56 | -3.667 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_20m: 200 mVppd at 0.95 fc, 20 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -9.337 dB | ss_cold | -5.541 | -9.337 | -4.136 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_headroom: least V_DS - V_dsat of the devices that carry the band-edge swing, both modes | at least 100 mV | -129.9 mV | ff_hot | -84.57 | -79 | -129.9 | missed (pending) | nf_bq3 extracted, rest schematic |
| recover_dm: differential output 8-10 us after a 200 mVppd burst at 0.95 fc, the worse mode | at most 1 mVpp | 1.2e-05 mVpp | ss_cold | 4e-06 | 1.2e-05 | 4e-06 | met | nf_bq3 extracted, rest schematic |
| recover_cm: common-mode output 8-10 us after a 200 mVppd burst at 0.95 fc, the worse mode | at most 1 mVpp | 4e-06 mVpp | ss_cold | 2.5e-06 | 4e-06 | 2e-06 | met | nf_bq3 extracted, rest schematic |
| recover70_dm: differential output 8-10 us after a 70 mVppd burst at 0.95 fc, the worse mode | at most 1 mVpp | 1e-05 mVpp | ss_cold | - | 1e-05 | - | met | nf_bq3 extracted, rest schematic |
| recover70_cm: common-mode output 8-10 us after a 70 mVppd burst at 0.95 fc, the worse mode | at most 1 mVpp | 3.5e-06 mVpp | ss_cold | - | 3.5e-06 | - | met | nf_bq3 extracted, rest schematic |
| ripple_10m_cold: passband ripple peak to peak up to 0.95 fc, 10 MHz mode, ss, -20 C, 1.2 V and 1.26 V | at most 1.5 dB | 1.696 dB | ss_cold, -20 C, 1.2 V | - | 1.696 | - | missed (pending) | nf_bq3 extracted, rest schematic |
| track_f0: f0 of nf_bq2 and nf_bq3 over f0 of nf_bq1 against the design's ratios, both modes | -0.5 to 0.5 % | 3.876 % | ss_cold, -20 C, 1.14 V | 1.369 | 3.876 | -2.66 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q12: fitted Q of nf_bq1 and nf_bq2 against 0.684 and 1.810, both modes | -2 to 2 % | 2.161 % | ss_cold, -20 C, 1.26 V | -1.464 | 2.161 | -1.973 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q3: fitted Q of nf_bq3 against 6.51, both modes | -3 to 3 % | 7.866 % | ff_hot, -20 C, 1.26 V | -5.026 | -6.299 | 7.866 | missed (pending) | nf_bq3 extracted, rest schematic |
| f0_supply: each cell's f0 at the row's supply against 1.2 V, same temperature and code, both modes | -0.5 to 0.5 % | -0.5694 % | ss_cold, -20 C, 1.14 V | -0.4777 | -0.5694 | -0.4636 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_codes: passband ripple to 0.95 fc at trim codes 0 and 15, both modes (every code must hold) | at most 1.5 dB | 3.768 dB | ss_cold, -20 C, 1.14 V | 2.566 | 3.768 | 2.666 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_trim: passband ripple to 0.95 fc at tt, 1.2 V, 27 C, each mode's searched code, the worse mode (DR-24) | at most 0.6 dB | 0.7253 dB | tt | 0.7253 | - | - | missed (pending) | nf_bq3 extracted, rest schematic |
| trim_code_margin: least distance of the searched codes (both modes) from the ends of the range 0..15 | at least 1 LSB | 1 LSB | ss_cold | 6 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_ripple_err: model's passband ripple minus the transistors', each mode and simulator (DR-27) | -0.2 to 0.2 dB | no figure | 2 of 3 runs gave no value: at ss_cold, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |

The run's other checks (the report's status, and each item that is not a pass or that names a fault):

| check | status | items |
|---|---|---|
| lock | pass | - |
| logic | n/a | - |
| liberty | n/a | - |
| arcs | n/a | - |
| reference | n/a | - |
| rebuilt | n/a | - |
| goals | n/a | - |
| faults | open | startup_leg_reversed: pass; startup_leg_reversed_power: pass; cd_bank_to_ground: fail |

### nf_bq3 alone, drawn (extracted layout)

Run: `signoff run signoff/nf_bq3.toml`, report build/signoff/nf_bq3/report.json (sha256 aec64e8ae8b5, written 2026-12-26 05:52 UTC), verdict OPEN.

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | open |
| rebuilt | n/a |
| goals | n/a |
| faults | pass |

| row | point | figure |
|---|---|---|
| bq3_q | tt | 0.5796 % (schematic) |
| bq3_q | ss_cold | 3.784 % (schematic) |
| bq3_q | ff_hot | 3.703 % (schematic) |

## Area: MIM

Every cap_cmim of the three biquads' schematics (cells/*.spice with nf_bank's units; design/mim_area.py, `make mim`), and nf_bq3's MIM layer as drawn (build/gds/nf_bq3.gds, written by `make layout`). Not from the run.

| cell | MIM (um^2), schematic | share of the channel |
|---|---|---|
| nf_bq1 | 170,442 | 27.7 % |
| nf_bq2 | 308,933 | 50.2 % |
| nf_bq3 | 136,052 | 22.1 % |
| channel (I or Q) | 615,426 | 100 % |

The channel's MIM is 3.52 times the kit's recommended 174,800 um^2 of MIM on a whole chip (MIM.gR); a receiver's two channels 7.04 times. Not met: listed in signoff/pending (mim_area).
nf_bq3 as drawn (its MIM layer merged, the arrays' dummy units included): 139,965 um^2, within the kit's 174,800 for the cell (review DR-30)

## Error budget by cell

### Noise

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it stands for (total times the square root of its share). Same run.

| point | input noise (uVrms) | bq1 % / uVrms | bq2 % / uVrms | bq3 % / uVrms | buf % / uVrms | bias % / uVrms | mirror % / uVrms |
|---|---|---|---|---|---|---|---|
| ff_hot, -20 C | 94.3 | 29.3 / 51.0 | 26.1 / 48.2 | 39.9 / 59.6 | 4.6 / 20.2 | 0.0 / 1.3 | 0.1 / 2.5 |
| ff_hot, 85 C | 122.5 | 27.7 / 64.5 | 26.1 / 62.6 | 41.8 / 79.2 | 4.4 / 25.7 | 0.0 / 1.4 | 0.1 / 3.1 |
| ss_cold, -20 C | 111.2 | 28.7 / 59.6 | 26.3 / 57.1 | 39.9 / 70.2 | 4.9 / 24.5 | 0.0 / 1.6 | 0.1 / 3.8 |
| ss_cold, 85 C | 146.0 | 26.3 / 74.9 | 25.9 / 74.3 | 43.0 / 95.8 | 4.6 / 31.4 | 0.0 / 1.9 | 0.1 / 4.8 |
| tt, -20 C | 99.8 | 30.0 / 54.7 | 26.2 / 51.1 | 38.9 / 62.3 | 4.7 / 21.7 | 0.0 / 1.8 | 0.1 / 3.8 |
| tt, 85 C | 129.3 | 28.4 / 68.9 | 26.0 / 66.0 | 40.8 / 82.6 | 4.6 / 27.8 | 0.0 / 2.0 | 0.1 / 4.7 |

Total against the limits: worst 146.0 uVrms at ss_cold, 85 C (limit 150 uVrms: met; stretch 100 uVrms: missed).

### HD3

Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, over its output's fundamental), and that part carried to the filter's output over the output's fundamental. The approximation: each stage passes its input's third harmonic on as a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left out). The parts add as phasors, not as dB.

| point | HD3 at the output (dBc) | nf_bq1: own / at output | nf_bq2: own / at output | nf_bq3: own / at output | nf_buf: own / at output |
|---|---|---|---|---|---|
| ff_hot | -67.9 | -69.3 / -67.4 | -92.0 / -91.2 | -87.3 / -87.3 | -98.5 / -98.5 |
| ss_cold | -58.6 | -60.4 / -58.4 | -84.8 / -84.0 | -86.7 / -86.7 | -90.7 / -90.7 |
| tt | -63.6 | -65.2 / -63.3 | -88.7 / -87.9 | -86.8 / -86.8 | -94.8 / -94.8 |

Total against the limit (the sign-off run): worst -58.6 dBc at ss_cold (limit -40 dBc: met; stretch -50 dBc: met).

### Cut-off error

From the trim bench's in-situ fits of each cell (its output over its input in the chain, nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, the trim, moves); each cell's f0 error is against that scale, its Q error against the design; its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its ripple is that chain's ripple to 0.95 of its own fc. The quantisation is the whole filter's cut-off error at the trim point with the searched code; the rest of the common scale is its drift from there and what the trim made up there for the cells. What the second-order fits miss is each cell's departure from its fitted section at fc (the trim bench's bqK_depart_fc_M_db), and the rest of the chain is the output over the three cells' product (the buffer, and the 200 ohm source into the input pins: rest_droop_M_db); each moves the fitted chain's -3 dB point as a gain step at the edge (nf.budget.offset_fc). The residual is what the budget leaves unexplained.

**10 MHz mode.** At the point of the largest cut-off error (ss_cold, 85 C, 1.14 V): the measured fc is -3.05 % from 10 MHz; the budget explains -2.95 % (residual -0.10 %; the fits alone -2.71 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| quantisation (the whole filter's fc at the trim point, 1.2 V, 27 C) | | | -1.51 | | |
| common scale less the quantisation (drift from the trim point; what the trim made up there) | | | -0.99 | | |
| nf_bq1 | -1.80 | -1.86 | -0.39 | -0.34 / -0.05 | 0.71 |
| nf_bq2 | +0.03 | -0.53 | -0.01 | +0.01 / -0.02 | 0.53 |
| nf_bq3 | +1.80 | -6.30 | +0.29 | +0.95 / -0.55 | 1.29 |
| interaction of the cells (together less the sum) | | | -0.11 | | |
| the three cells together, as fitted | | | -0.22 | | 1.52 |
| predicted by the fits (the scale and the cells together) | | | -2.71 | | |
| nf_bq1's departure from its fitted section at fc | | | +0.22 | | |
| nf_bq2's departure from its fitted section at fc | | | -0.37 | | |
| nf_bq3's departure from its fitted section at fc | | | -0.10 | | |
| the buffer and the source into the pins (droop at fc) | | | -0.02 | | |
| explained (the fits' prediction, the departures and the droop) | | | -2.95 | | |
| measured (trim bench) | | | -3.05 | | 1.68 (the filter's) |
| residual (measured over explained) | | | -0.10 | | |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 16 points of the 10 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.39 | ss_cold, 85 C, 1.14 V | 0.80 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | -0.37 | ff_hot, -20 C, 1.14 V | 0.81 | ff_hot, -20 C, 1.14 V |
| nf_bq3 | +1.07 | ss_cold, -20 C, 1.26 V | 1.39 | ss_cold |

Totals over every point, 10 MHz mode: measured fc error -3.05 to +1.57 % (limit +-8 %: met); predicted by the fits -2.71 to +1.97 % (measured over it -0.66 to -0.04 %); residual (measured over explained) -0.10 to +0.00 %. The filter's ripple 0.66 to 1.90 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

**20 MHz mode.** At the point of the largest cut-off error (ss_cold, 85 C, 1.14 V): the measured fc is -2.27 % from 20 MHz; the budget explains -2.31 % (residual +0.04 %; the fits alone -2.56 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| quantisation (the whole filter's fc at the trim point, 1.2 V, 27 C) | | | -0.39 | | |
| common scale less the quantisation (drift from the trim point; what the trim made up there) | | | -2.14 | | |
| nf_bq1 | -1.17 | -1.75 | -0.26 | -0.22 / -0.05 | 0.64 |
| nf_bq2 | +0.52 | +1.24 | +0.19 | +0.14 / +0.05 | 0.69 |
| nf_bq3 | +0.66 | -3.46 | +0.05 | +0.36 / -0.29 | 0.80 |
| interaction of the cells (together less the sum) | | | -0.00 | | |
| the three cells together, as fitted | | | -0.03 | | 0.72 |
| predicted by the fits (the scale and the cells together) | | | -2.56 | | |
| nf_bq1's departure from its fitted section at fc | | | +0.72 | | |
| nf_bq2's departure from its fitted section at fc | | | -0.19 | | |
| nf_bq3's departure from its fitted section at fc | | | -0.25 | | |
| the buffer and the source into the pins (droop at fc) | | | -0.05 | | |
| explained (the fits' prediction, the departures and the droop) | | | -2.31 | | |
| measured (trim bench) | | | -2.27 | | 0.90 (the filter's) |
| residual (measured over explained) | | | +0.04 | | |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 16 points of the 20 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.26 | ss_cold, 85 C, 1.14 V | 0.76 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | -0.43 | ff_hot, -20 C, 1.14 V | 0.89 | ff_hot, -20 C, 1.14 V |
| nf_bq3 | +0.94 | ss_cold | 0.87 | ss_cold |

Totals over every point, 20 MHz mode: measured fc error -2.27 to +2.06 % (limit +-8 %: met); predicted by the fits -2.56 to +2.67 % (measured over it -1.09 to +0.40 %); residual (measured over explained) -0.09 to +0.04 %. The filter's ripple 0.71 to 1.29 dB (limit 1.5 dB: met); the ideal chain's 0.51 dB on the same measure.

## Plots

![response](plots/response_corners.png)

The filter's response at every trim point (code searched at 1.2 V / 27 C and held), both modes (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 44cbe0043613); nf_bq3 extracted, the other blocks schematic.

![cells](plots/cells_tt.png)

Each biquad in the chain, its output over its input, at the first tt point (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 44cbe0043613); nf_bq3 extracted, the other blocks schematic.

![noise_density](plots/noise_density.png)

Input-referred noise density, 10 MHz mode, every noise point (noise bench's noise_in.txt). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 44cbe0043613); nf_bq3 extracted, the other blocks schematic.

![hd3_runs](plots/hd3_runs.png)

The HD3 run at each corner: 200 mVppd at 1 MHz, the output over the 5-period window and its harmonics (hd3 bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 44cbe0043613); nf_bq3 extracted, the other blocks schematic.

![edge_runs](plots/edge_runs.png)

The band-edge run at each corner: 200 mVppd at 0.95 fc in each mode (edge bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 44cbe0043613); nf_bq3 extracted, the other blocks schematic.

![layout](plots/layout_nf_bq3.png)

The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).
