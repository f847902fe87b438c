# newel-follower datasheet

**Generated file: do not edit.** Written by `docs/make_datasheet.py` from the sign-off run `signoff run signoff/newel_follower.toml` (report build/signoff/newel_follower/report.json, sha256 a6a76d96e00c, written 2026-12-23 18:55 UTC, signoff 1.6c, verdict **FAIL**) and its bench folders, and from no run of `signoff/nf_bq3.toml`. Every figure below is from ngspice on the kit's models with nf_bq3 extracted; nf_bank, nf_bias, nf_bq1, nf_bq2, nf_buf, nf_mirror schematic, as the run simulated them; none is from the model. The results and budget tables are generated from the run's files, not typed; the pins, levels and operating range are typed in the script (the cells' headers and the specification).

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

From the cells' headers (their scratch operating-point tables, schematic), not from this run:

| node | level |
|---|---|
| INP/INN (nf_bq1's input, N) | 0.80 V common mode |
| nf_bq1 out (O1) | 0.452 V at tt, 1.2 V, 27 C; 0.395 V (ss, -20 C, 1.14 V) to 0.505 V (ff, 85 C, 1.14 V) |
| nf_bq2 out (O2, P cell) | about 0.80 to 0.85 V |
| nf_bq3 out (O3, N cell) | 0.349 V at tt for a 0.775 V input; 0.29 to 0.49 V over ss -20 C and ff 85 C at 1.14 V |
| OUTP/OUTN (nf_buf, P follower) | about 0.70 V at tt for a 0.30 V input common mode |
| IREF | 10 uA from the beta multiplier, one 10 uA copy into each block's diode |

## Operating range

The specification's: supply 1.14 to 1.26 V, -20 to 85 C; source 200 ohm differential, load 2 pF a side; signal up to 200 mVppd differential; trim code chosen at 1.2 V and 27 C for the process corner and held across supply and temperature. Corners run: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, rppd and MIM wcs), ff_hot (ff, 1.26 V, 85 C, bcs); the frequency rows also at 1.14 and 1.26 V, -20 and 85 C of each corner, the noise row at -20 and 85 C.

## Results at every corner

Each row of the configuration (`signoff/newel_follower.toml` and the locked rows it includes): its limit, the worst figure over every point and where (the report's), the worst at each corner (from the run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma and mean + 3 sigma), the report's status of the row (met; missed; not measured; (pending): the row stands in signoff/pending; stretch rows gate nothing) and the view simulated. Run: `signoff run signoff/newel_follower.toml`, report sha256 a6a76d96e00c.

| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|
| fc_10m: -3 dB cut-off after trim, 10 MHz mode, extracted core | 9.2 to 10.8 MHz | 9.677 MHz | ff_hot, 85 C, 1.14 V | 9.824 | 9.833 | 9.677 | met | nf_bq3 extracted, rest schematic |
| fc_20m: -3 dB cut-off after trim, 20 MHz mode, extracted core | 18.4 to 21.6 MHz | 19.21 MHz | ff_hot, 85 C, 1.14 V | 19.58 | 20.53 | 19.21 | met | nf_bq3 extracted, rest schematic |
| ripple_10m: passband ripple peak to peak up to 0.95 fc, 10 MHz mode | at most 1.5 dB | 2.765 dB | ff_hot, 85 C, 1.14 V | 1.418 | 2.353 | 2.765 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_20m: passband ripple peak to peak up to 0.95 fc, 20 MHz mode | at most 1.5 dB | 2.168 dB | ss_cold, 85 C, 1.14 V | 1.684 | 2.168 | 2.001 | missed (pending) | nf_bq3 extracted, rest schematic |
| atten_10m: attenuation at 2 fc below the DC gain, 10 MHz mode | at least 45 dB | 53.34 dB | ss_cold, 85 C, 1.14 V | 54.47 | 53.34 | 55.1 | met | nf_bq3 extracted, rest schematic |
| atten_20m: attenuation at 2 fc below the DC gain, 20 MHz mode | at least 45 dB | 52.15 dB | ss_cold, 85 C, 1.26 V | 53.54 | 52.15 | 54.92 | met | nf_bq3 extracted, rest schematic |
| noise: input-referred noise 10 kHz to 10 MHz, 10 MHz mode, from .noise | at most 150 uVrms | 134.7 uVrms | ff_hot, 85 C | 133.7 | 134.6 | 134.7 | met | nf_bq3 extracted, rest schematic |
| noise_stretch: stretch: input-referred noise 10 kHz to 10 MHz | at most 100 uVrms | 134.7 uVrms | ff_hot, 85 C | 133.7 | 134.6 | 134.7 | stretch, missed | nf_bq3 extracted, rest schematic |
| hd3: HD3, 200 mVppd differential at 1 MHz, 10 MHz mode | at most -40 dBc | -57.56 dBc | ss_cold | -61.33 | -57.56 | -66.46 | met | nf_bq3 extracted, rest schematic |
| hd3_stretch: stretch: HD3, 200 mVppd differential at 1 MHz | at most -50 dBc | -57.56 dBc | ss_cold | -61.33 | -57.56 | -66.46 | stretch, met | nf_bq3 extracted, rest schematic |
| offset: differential output offset, mean +- 3 sigma of 30 mismatch samples | -20 to 20 mV | -5.278 mV | ss_cold, 3sigma of 30 samples | -4.962 | -5.278 | -4.976 | met | nf_bq3 extracted, rest schematic |
| power: supply power, each mode, from a transient | at most 2.4 mW | 1.892 mW | tt | 1.892 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel_tt: channel selection in a transient of the whole filter, typical corner | at least 45 dB | 58.74 dB | tt | 58.74 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel: channel selection in a transient of the whole filter, every corner | at least 45 dB | 56.64 dB | ss_cold | 58.74 | 56.64 | 59.41 | met | nf_bq3 extracted, rest schematic |
| loop_bq1: phase margin of the local loops of the Q 0.684 cell | at least 45 deg | 41.91 deg | ff_hot | 42.32 | 42.62 | 41.91 | missed | nf_bq3 extracted, rest schematic |
| loop_bq2: phase margin of the local loops of the Q 1.810 cell | at least 20 deg | 22.65 deg | ff_hot | 23.06 | 23.48 | 22.65 | met | nf_bq3 extracted, rest schematic |
| loop_bq3: phase margin of the local loops of the Q 6.51 cell | at least 6 deg | 6.508 deg | ss_cold | 6.94 | 6.508 | 7.663 | met | nf_bq3 extracted, rest schematic |
| loop_gain_margin: gain margin of every local loop | at least 10 dB | 36.56 dB | ff_hot | 37.89 | 38.84 | 36.56 | met | nf_bq3 extracted, rest schematic |
| startup_time: bias current within 2% of its final value, after VDD reaches 95%, fast and slow ramps | at most 10 us | 1.277 us | ss_cold | 0.6536 | 1.277 | 0.2953 | met | nf_bq3 extracted, rest schematic |
| startup_state: bias current after a supply ramp over that of a run started in the working state | 0.98 to 1.02 | 1  | tt | 1 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_fc: -3 dB frequency of the SystemVerilog model against the transistors, each mode and simulator | -3 to 3 % | no figure | 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in  | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_10m: 200 mVppd at 0.95 fc, 10 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -8.869 dB | ss_cold | -5.057 | -8.869 | -1.162 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_20m: 200 mVppd at 0.95 fc, 20 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -8.286 dB | ss_cold | -5.239 | -8.286 | -2.192 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_headroom: least V_DS - V_dsat of the devices that carry the band-edge swing, both modes | at least 100 mV | -645.3 mV | ff_hot | -634.2 | -597.6 | -645.3 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_f0: f0 of nf_bq2 and nf_bq3 over f0 of nf_bq1 against the design's ratios, both modes | -1 to 1 % | 6.526 % | ss_cold, 85 C, 1.26 V | 2.346 | 6.526 | -3.368 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q12: fitted Q of nf_bq1 and nf_bq2 against 0.684 and 1.810, both modes | -3 to 3 % | 8.382 % | ss_cold, -20 C, 1.26 V | 3.299 | 8.382 | -6.763 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q3: fitted Q of nf_bq3 against 6.51, both modes | -4 to 4 % | -8.556 % | ff_hot, 85 C, 1.14 V | -6.682 | 5.246 | -8.556 | missed (pending) | nf_bq3 extracted, rest schematic |
| f0_supply: each cell's f0 at the row's supply against 1.2 V, same temperature and code, both modes | -0.5 to 0.5 % | -0.6016 % | ss_cold, -20 C, 1.14 V | -0.5452 | -0.6016 | -0.5401 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_codes: passband ripple to 0.95 fc at trim codes 0 and 15, both modes (every code must hold) | at most 1.5 dB | 3.508 dB | ss_cold, 85 C, 1.14 V | 3.276 | 3.508 | 3.24 | missed (pending) | nf_bq3 extracted, rest schematic |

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
| faults | fail | startup_leg_reversed: pass; startup_leg_reversed_power: pass; cd_bank_to_ground: fail |

### nf_bq3 alone, drawn (extracted layout)

**Not in this datasheet:** the drawn core's own sign-off (`signoff run signoff/nf_bq3.toml`: DRC, LVS, extraction, the cell's own Q row and the layout fault) was not given to the generator (`--without-bq3`); no figure of it stands here.

## Error budget by cell

### Noise

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it stands for (total times the square root of its share). Same run.

| point | input noise (uVrms) | bq1 % / uVrms | bq2 % / uVrms | bq3 % / uVrms | buf % / uVrms | bias % / uVrms | mirror % / uVrms |
|---|---|---|---|---|---|---|---|
| ff_hot, -20 C | 100.8 | 26.5 / 51.9 | 26.1 / 51.5 | 42.6 / 65.8 | 4.7 / 21.9 | 0.0 / 1.5 | 0.1 / 3.2 |
| ff_hot, 85 C | 134.7 | 24.7 / 66.9 | 26.0 / 68.7 | 44.3 / 89.7 | 4.9 / 30.0 | 0.0 / 1.5 | 0.1 / 3.5 |
| ss_cold, -20 C | 101.9 | 27.8 / 53.7 | 27.0 / 52.9 | 40.8 / 65.0 | 4.3 / 21.2 | 0.0 / 1.5 | 0.1 / 3.3 |
| ss_cold, 85 C | 134.6 | 26.2 / 68.9 | 26.8 / 69.7 | 42.2 / 87.4 | 4.7 / 29.2 | 0.0 / 1.5 | 0.1 / 3.6 |
| tt, -20 C | 101.5 | 27.1 / 52.9 | 26.5 / 52.2 | 41.8 / 65.7 | 4.4 / 21.3 | 0.0 / 1.8 | 0.1 / 3.9 |
| tt, 85 C | 133.7 | 25.8 / 67.9 | 26.4 / 68.8 | 42.8 / 87.5 | 4.8 / 29.3 | 0.0 / 1.8 | 0.1 / 4.2 |

Total against the limits: worst 134.7 uVrms at ff_hot, 85 C (limit 150 uVrms: met; stretch 100 uVrms: missed).

### HD3

Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, over its output's fundamental), and that part carried to the filter's output over the output's fundamental. The approximation: each stage passes its input's third harmonic on as a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left out). The parts add as phasors, not as dB.

**Not in this run:** the hd3 bench of this run did not print the per-stage figures (hd3_bq1_dbc, hd3_bq2_dbc, hd3_bq3_dbc, hd3_buf_dbc); the bench prints them from the next sign-off run on. This run gives the output's HD3 alone:

| point | HD3 at the output (dBc) |
|---|---|
| ff_hot | -66.5 |
| ss_cold | -57.6 |
| tt | -61.3 |

The per-stage split from another run (not the sign-off run): `signoff sim signoff/newel_follower.toml hd3` (points: tt); its simulated netlists are the sign-off run's, file for file. Its output HD3 stands beside the split, to compare with the sign-off run's at the same point:

| point | HD3 at the output (dBc) | nf_bq1: own / at output | nf_bq2: own / at output | nf_bq3: own / at output | nf_buf: own / at output |
|---|---|---|---|---|---|
| tt | -61.3 | -63.2 / -61.3 | -83.9 / -83.1 | -88.2 / -88.2 | -100.6 / -100.6 |

Total against the limit (the sign-off run): worst -57.6 dBc at ss_cold (limit -40 dBc: met; stretch -50 dBc: met).

### Cut-off error

From the trim bench's in-situ fits of each cell (its output over its input in the chain, nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, the trim, moves); each cell's f0 error is against that scale, its Q error against the design; its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its ripple is that chain's ripple to 0.95 of its own fc. The common scale's share is the trim residual and common drift. The predicted fc leaves out the buffer and anything the second-order fits miss; the residual says how far they hold.

**10 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -3.23 % from 10 MHz, the budget's prediction -1.46 % (residual -1.80 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | -1.09 | | |
| nf_bq1 | -0.34 | -5.21 | -0.22 | -0.06 / -0.15 | 0.74 |
| nf_bq2 | -1.84 | -1.96 | -0.59 | -0.51 / -0.08 | 1.05 |
| nf_bq3 | +2.22 | -4.36 | +0.69 | +1.16 / -0.37 | 1.40 |
| interaction of the cells (together less the sum) | | | -0.26 | | |
| the three cells together, as fitted | | | -0.37 | | 1.90 |
| predicted (the scale and the cells together) | | | -1.46 | | |
| measured (trim bench) | | | -3.23 | | 2.77 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 10 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.22 | ff_hot, 85 C, 1.26 V | 0.81 | ss_cold, -20 C, 1.26 V |
| nf_bq2 | -0.59 | ff_hot, 85 C, 1.14 V | 1.12 | ss_cold, -20 C, 1.26 V |
| nf_bq3 | -1.38 | ss_cold, -20 C, 1.14 V | 1.62 | ss_cold, -20 C, 1.26 V |

Totals over every point, 10 MHz mode: measured fc error -3.23 to +0.96 % (limit +-8 %: met); predicted -1.50 to +1.73 %; residual (measured over predicted) -1.80 to +0.05 %. The filter's ripple 0.87 to 2.77 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

**20 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -3.95 % from 20 MHz, the budget's prediction -2.24 % (residual -1.75 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | -1.02 | | |
| nf_bq1 | +0.94 | -6.76 | -0.04 | +0.17 / -0.21 | 0.88 |
| nf_bq2 | -1.09 | -2.41 | -0.40 | -0.30 / -0.10 | 0.91 |
| nf_bq3 | +0.16 | -8.56 | -0.70 | +0.09 / -0.78 | 0.92 |
| interaction of the cells (together less the sum) | | | -0.09 | | |
| the three cells together, as fitted | | | -1.23 | | 0.91 |
| predicted (the scale and the cells together) | | | -2.24 | | |
| measured (trim bench) | | | -3.95 | | 2.00 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 20 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.59 | ss_cold, 85 C, 1.26 V | 1.18 | ss_cold, 85 C, 1.26 V |
| nf_bq2 | +0.45 | ss_cold, -20 C, 1.26 V | 1.00 | ss_cold, -20 C, 1.26 V |
| nf_bq3 | +1.04 | ss_cold, -20 C, 1.26 V | 1.47 | ss_cold, 85 C, 1.26 V |

Totals over every point, 20 MHz mode: measured fc error -3.95 to +2.63 % (limit +-8 %: met); predicted -2.24 to +1.99 %; residual (measured over predicted) -1.75 to +0.75 %. The filter's ripple 0.83 to 2.17 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

## Plots

![response](plots/response_corners.png)

The filter's response at every trim point (code searched at 1.2 V / 27 C and held), both modes (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 a6a76d96e00c); nf_bq3 extracted, the other blocks schematic.

![cells](plots/cells_tt.png)

Each biquad in the chain, its output over its input, at the first tt point (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 a6a76d96e00c); nf_bq3 extracted, the other blocks schematic.

![noise_density](plots/noise_density.png)

Input-referred noise density, 10 MHz mode, every noise point (noise bench's noise_in.txt). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 a6a76d96e00c); nf_bq3 extracted, the other blocks schematic.

![hd3_runs](plots/hd3_runs.png)

The HD3 run at each corner: 200 mVppd at 1 MHz, the output over the 5-period window and its harmonics (hd3 bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 a6a76d96e00c); nf_bq3 extracted, the other blocks schematic.

![edge_runs](plots/edge_runs.png)

The band-edge run at each corner: 200 mVppd at 0.95 fc in each mode (edge bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 a6a76d96e00c); nf_bq3 extracted, the other blocks schematic.

![layout](plots/layout_nf_bq3.png)

The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).
