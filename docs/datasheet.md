# newel-follower datasheet

**Generated file: do not edit.** Written by `docs/make_datasheet.py` from the sign-off run `signoff run signoff/newel_follower.toml` (report build/signoff/newel_follower/report.json, sha256 4e36df0955bb, written 2026-12-24 01:51 UTC, signoff 1.6c, verdict **OPEN**) and its bench folders, and from `signoff run signoff/nf_bq3.toml` (report sha256 f876bf735c0a). Every figure below is from ngspice on the kit's models with nf_bq3 extracted; nf_bank, nf_bias, nf_bq1, nf_bq2, nf_buf, nf_mirror schematic, as the run simulated them; none is from the model. The results and budget tables are generated from the run's files, not typed; the pins, levels and operating range are typed in the script (the cells' headers and the specification).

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

Each row of the configuration (`signoff/newel_follower.toml` and the locked rows it includes): its limit, the worst figure over every point and where (the report's), the worst at each corner (from the run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma and mean + 3 sigma), the report's status of the row (met; missed; not measured; (pending): the row stands in signoff/pending; stretch rows gate nothing) and the view simulated. Run: `signoff run signoff/newel_follower.toml`, report sha256 4e36df0955bb.

| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|
| fc_10m: -3 dB cut-off after trim, 10 MHz mode, extracted core | 9.2 to 10.8 MHz | 9.714 MHz | ff_hot, 85 C, 1.14 V | 9.795 | 10.26 | 9.714 | met | nf_bq3 extracted, rest schematic |
| fc_20m: -3 dB cut-off after trim, 20 MHz mode, extracted core | 18.4 to 21.6 MHz | 18.75 MHz | ff_hot, 85 C, 1.14 V | 19.46 | 21.09 | 18.75 | met | nf_bq3 extracted, rest schematic |
| ripple_10m: passband ripple peak to peak up to 0.95 fc, 10 MHz mode | at most 1.5 dB | 2.289 dB | ss_cold, 85 C, 1.14 V | 1.754 | 2.289 | 1.742 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_20m: passband ripple peak to peak up to 0.95 fc, 20 MHz mode | at most 1.5 dB | 2.229 dB | ss_cold, 85 C, 1.14 V | 1.663 | 2.229 | 1.832 | missed (pending) | nf_bq3 extracted, rest schematic |
| atten_10m: attenuation at 2 fc below the DC gain, 10 MHz mode | at least 45 dB | 53.42 dB | ss_cold, 85 C, 1.14 V | 54.74 | 53.42 | 55.73 | met | nf_bq3 extracted, rest schematic |
| atten_20m: attenuation at 2 fc below the DC gain, 20 MHz mode | at least 45 dB | 53.7 dB | ss_cold, 85 C, 1.26 V | 55.29 | 53.7 | 56.66 | met | nf_bq3 extracted, rest schematic |
| noise: input-referred noise 10 kHz to 10 MHz, 10 MHz mode, from .noise | at most 150 uVrms | 138.1 uVrms | ss_cold, 85 C | 134.1 | 138.1 | 128.7 | met | nf_bq3 extracted, rest schematic |
| noise_stretch: stretch: input-referred noise 10 kHz to 10 MHz | at most 100 uVrms | 138.1 uVrms | ss_cold, 85 C | 134.1 | 138.1 | 128.7 | stretch, missed | nf_bq3 extracted, rest schematic |
| hd3: HD3, 200 mVppd differential at 1 MHz, 10 MHz mode | at most -40 dBc | -57.48 dBc | ss_cold | -61.41 | -57.48 | -66.97 | met | nf_bq3 extracted, rest schematic |
| hd3_stretch: stretch: HD3, 200 mVppd differential at 1 MHz | at most -50 dBc | -57.48 dBc | ss_cold | -61.41 | -57.48 | -66.97 | stretch, met | nf_bq3 extracted, rest schematic |
| offset: differential output offset, mean +- 3 sigma of 30 mismatch samples | -20 to 20 mV | -6.592 mV | ff_hot, 3sigma of 30 samples | -6.344 | -6.387 | -6.592 | met | nf_bq3 extracted, rest schematic |
| power: supply power, each mode, from a transient | at most 2.4 mW | 1.892 mW | tt | 1.892 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel_tt: channel selection in a transient of the whole filter, typical corner | at least 45 dB | 59.57 dB | tt | 59.57 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel: channel selection in a transient of the whole filter, every corner | at least 45 dB | 56.52 dB | ss_cold | 59.57 | 56.52 | 60.17 | met | nf_bq3 extracted, rest schematic |
| loop_bq1: phase margin of the local loops of the Q 0.684 cell | at least 45 deg | 46.39 deg | ff_hot | 47.33 | 47.88 | 46.39 | met | nf_bq3 extracted, rest schematic |
| loop_bq2: phase margin of the local loops of the Q 1.810 cell | at least 20 deg | 23.52 deg | ff_hot | 24.05 | 24.55 | 23.52 | met | nf_bq3 extracted, rest schematic |
| loop_bq3: phase margin of the local loops of the Q 6.51 cell | at least 6 deg | 6.479 deg | ss_cold | 6.727 | 6.479 | 7.629 | met | nf_bq3 extracted, rest schematic |
| loop_gain_margin: gain margin of every local loop | at least 10 dB | 36.57 dB | ff_hot | 37.93 | 38.83 | 36.57 | met | nf_bq3 extracted, rest schematic |
| startup_time: bias current within 2% of its final value, after VDD reaches 95%, fast and slow ramps | at most 10 us | 1.277 us | ss_cold | 0.6536 | 1.277 | 0.2953 | met | nf_bq3 extracted, rest schematic |
| startup_state: bias current after a supply ramp over that of a run started in the working state | 0.98 to 1.02 | 1  | tt | 1 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_fc: -3 dB frequency of the SystemVerilog model against the transistors, each mode and simulator | -3 to 3 % | no figure | 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in  | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_10m: 200 mVppd at 0.95 fc, 10 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -6.515 dB | ss_cold | -4.29 | -6.515 | -2.285 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_20m: 200 mVppd at 0.95 fc, 20 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -7.604 dB | ss_cold | -4.851 | -7.604 | -2.327 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_headroom: least V_DS - V_dsat of the devices that carry the band-edge swing, both modes | at least 100 mV | -92.76 mV | ff_hot | -58.13 | -62.99 | -92.76 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_f0: f0 of nf_bq2 and nf_bq3 over f0 of nf_bq1 against the design's ratios, both modes | -1 to 1 % | 4.822 % | ss_cold, 85 C, 1.14 V | -1.852 | 4.822 | -3.168 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q12: fitted Q of nf_bq1 and nf_bq2 against 0.684 and 1.810, both modes | -3 to 3 % | -2.926 % | ss_cold, 85 C, 1.14 V | -2.126 | -2.926 | 2.516 | met | nf_bq3 extracted, rest schematic |
| track_q3: fitted Q of nf_bq3 against 6.51, both modes | -4 to 4 % | -7.458 % | ff_hot, 85 C, 1.14 V | -5.299 | 6.571 | -7.458 | missed (pending) | nf_bq3 extracted, rest schematic |
| f0_supply: each cell's f0 at the row's supply against 1.2 V, same temperature and code, both modes | -0.5 to 0.5 % | 0.6055 % | ss_cold, -20 C, 1.26 V | -0.5456 | 0.6055 | -0.5385 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_codes: passband ripple to 0.95 fc at trim codes 0 and 15, both modes (every code must hold) | at most 1.5 dB | 2.457 dB | ff_hot, 85 C, 1.26 V | 2.187 | 2.289 | 2.457 | missed (pending) | nf_bq3 extracted, rest schematic |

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

Run: `signoff run signoff/nf_bq3.toml`, report build/signoff/nf_bq3/report.json (sha256 f876bf735c0a, written 2026-12-24 01:53 UTC), verdict OPEN.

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
| bq3_q | tt | 0.9259 % (schematic) |
| bq3_q | ss_cold | 7.025 % (schematic) |
| bq3_q | ff_hot | -5.167 % (schematic) |

## Error budget by cell

### Noise

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it stands for (total times the square root of its share). Same run.

| point | input noise (uVrms) | bq1 % / uVrms | bq2 % / uVrms | bq3 % / uVrms | buf % / uVrms | bias % / uVrms | mirror % / uVrms |
|---|---|---|---|---|---|---|---|
| ff_hot, -20 C | 96.4 | 27.3 / 50.4 | 27.8 / 50.8 | 40.3 / 61.2 | 4.5 / 20.5 | 0.0 / 1.3 | 0.1 / 2.7 |
| ff_hot, 85 C | 128.7 | 25.5 / 64.9 | 27.7 / 67.7 | 42.1 / 83.5 | 4.8 / 28.1 | 0.0 / 1.3 | 0.0 / 2.9 |
| ss_cold, -20 C | 104.5 | 29.2 / 56.5 | 27.7 / 55.0 | 38.0 / 64.4 | 5.0 / 23.3 | 0.0 / 1.6 | 0.1 / 3.8 |
| ss_cold, 85 C | 138.1 | 27.5 / 72.5 | 27.7 / 72.7 | 39.4 / 86.6 | 5.3 / 31.9 | 0.0 / 1.6 | 0.1 / 4.1 |
| tt, -20 C | 101.8 | 27.8 / 53.6 | 27.7 / 53.6 | 39.8 / 64.2 | 4.5 / 21.6 | 0.0 / 1.9 | 0.2 / 4.1 |
| tt, 85 C | 134.1 | 26.3 / 68.8 | 27.7 / 70.6 | 41.0 / 85.8 | 4.9 / 29.6 | 0.0 / 1.9 | 0.1 / 4.5 |

Total against the limits: worst 138.1 uVrms at ss_cold, 85 C (limit 150 uVrms: met; stretch 100 uVrms: missed).

### HD3

Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, over its output's fundamental), and that part carried to the filter's output over the output's fundamental. The approximation: each stage passes its input's third harmonic on as a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left out). The parts add as phasors, not as dB.

| point | HD3 at the output (dBc) | nf_bq1: own / at output | nf_bq2: own / at output | nf_bq3: own / at output | nf_buf: own / at output |
|---|---|---|---|---|---|
| ff_hot | -67.0 | -66.9 / -64.9 | -88.3 / -87.5 | -74.3 / -74.3 | -105.0 / -105.0 |
| ss_cold | -57.5 | -59.4 / -57.5 | -80.9 / -80.1 | -91.6 / -91.6 | -96.2 / -96.2 |
| tt | -61.4 | -63.2 / -61.3 | -84.6 / -83.8 | -88.1 / -88.1 | -100.6 / -100.6 |

Total against the limit (the sign-off run): worst -57.5 dBc at ss_cold (limit -40 dBc: met; stretch -50 dBc: met).

### Cut-off error

From the trim bench's in-situ fits of each cell (its output over its input in the chain, nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, the trim, moves); each cell's f0 error is against that scale, its Q error against the design; its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its ripple is that chain's ripple to 0.95 of its own fc. The common scale's share is the trim residual and common drift. The predicted fc leaves out the buffer and anything the second-order fits miss; the residual says how far they hold.

**10 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -2.86 % from 10 MHz, the budget's prediction -1.20 % (residual -1.68 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | -0.82 | | |
| nf_bq1 | +0.20 | -2.20 | -0.03 | +0.04 / -0.06 | 0.61 |
| nf_bq2 | -0.23 | -1.53 | -0.13 | -0.06 / -0.06 | 0.66 |
| nf_bq3 | +0.03 | -2.91 | -0.22 | +0.02 / -0.24 | 0.56 |
| interaction of the cells (together less the sum) | | | -0.01 | | |
| the three cells together, as fitted | | | -0.38 | | 0.64 |
| predicted (the scale and the cells together) | | | -1.20 | | |
| measured (trim bench) | | | -2.86 | | 1.74 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 10 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.38 | ss_cold, 85 C, 1.14 V | 0.85 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | +0.14 | tt, -20 C, 1.26 V | 0.67 | ss_cold, 85 C, 1.14 V |
| nf_bq3 | +0.66 | ss_cold, 85 C, 1.26 V | 1.29 | ff_hot, -20 C, 1.26 V |

Totals over every point, 10 MHz mode: measured fc error -2.86 to +2.56 % (limit +-8 %: met); predicted -1.20 to +2.89 %; residual (measured over predicted) -1.68 to -0.32 %. The filter's ripple 1.12 to 2.29 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

**20 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -6.27 % from 20 MHz, the budget's prediction -4.04 % (residual -2.32 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | -3.15 | | |
| nf_bq1 | +0.51 | -1.97 | +0.04 | +0.09 / -0.06 | 0.61 |
| nf_bq2 | -0.24 | -1.76 | -0.14 | -0.07 / -0.07 | 0.68 |
| nf_bq3 | -0.27 | -7.46 | -0.80 | -0.15 / -0.67 | 0.74 |
| interaction of the cells (together less the sum) | | | -0.01 | | |
| the three cells together, as fitted | | | -0.91 | | 0.71 |
| predicted (the scale and the cells together) | | | -4.04 | | |
| measured (trim bench) | | | -6.27 | | 1.83 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 20 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.51 | ss_cold, 85 C, 1.14 V | 0.92 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | +0.15 | tt, -20 C, 1.26 V | 0.71 | ss_cold, 85 C, 1.14 V |
| nf_bq3 | +1.07 | ss_cold, 85 C, 1.14 V | 1.40 | ss_cold, 85 C, 1.14 V |

Totals over every point, 20 MHz mode: measured fc error -6.27 to +5.46 % (limit +-8 %: met); predicted -4.04 to +5.79 %; residual (measured over predicted) -2.32 to -0.31 %. The filter's ripple 1.02 to 2.23 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

## Plots

![response](plots/response_corners.png)

The filter's response at every trim point (code searched at 1.2 V / 27 C and held), both modes (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 4e36df0955bb); nf_bq3 extracted, the other blocks schematic.

![cells](plots/cells_tt.png)

Each biquad in the chain, its output over its input, at the first tt point (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 4e36df0955bb); nf_bq3 extracted, the other blocks schematic.

![noise_density](plots/noise_density.png)

Input-referred noise density, 10 MHz mode, every noise point (noise bench's noise_in.txt). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 4e36df0955bb); nf_bq3 extracted, the other blocks schematic.

![hd3_runs](plots/hd3_runs.png)

The HD3 run at each corner: 200 mVppd at 1 MHz, the output over the 5-period window and its harmonics (hd3 bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 4e36df0955bb); nf_bq3 extracted, the other blocks schematic.

![edge_runs](plots/edge_runs.png)

The band-edge run at each corner: 200 mVppd at 0.95 fc in each mode (edge bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 4e36df0955bb); nf_bq3 extracted, the other blocks schematic.

![layout](plots/layout_nf_bq3.png)

The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).
