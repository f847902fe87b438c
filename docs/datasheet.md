# newel-follower datasheet

**Generated file: do not edit.** Written by `docs/make_datasheet.py` from the sign-off run `signoff run signoff/newel_follower.toml` (report build/signoff/newel_follower/report.json, sha256 366eca98b46f, written 2026-12-23 20:49 UTC, signoff 1.6c, verdict **OPEN**) and its bench folders, and from `signoff run signoff/nf_bq3.toml` (report sha256 39462d7292ff). Every figure below is from ngspice on the kit's models with nf_bq3 extracted; nf_bank, nf_bias, nf_bq1, nf_bq2, nf_buf, nf_mirror schematic, as the run simulated them; none is from the model. The results and budget tables are generated from the run's files, not typed; the pins, levels and operating range are typed in the script (the cells' headers and the specification).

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

Each row of the configuration (`signoff/newel_follower.toml` and the locked rows it includes): its limit, the worst figure over every point and where (the report's), the worst at each corner (from the run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma and mean + 3 sigma), the report's status of the row (met; missed; not measured; (pending): the row stands in signoff/pending; stretch rows gate nothing) and the view simulated. Run: `signoff run signoff/newel_follower.toml`, report sha256 366eca98b46f.

| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|
| fc_10m: -3 dB cut-off after trim, 10 MHz mode, extracted core | 9.2 to 10.8 MHz | 10.28 MHz | ff_hot, -20 C, 1.26 V | 9.757 | 9.787 | 10.28 | met | nf_bq3 extracted, rest schematic |
| fc_20m: -3 dB cut-off after trim, 20 MHz mode, extracted core | 18.4 to 21.6 MHz | 19.29 MHz | ff_hot, 85 C, 1.14 V | 19.33 | 20.36 | 19.29 | met | nf_bq3 extracted, rest schematic |
| ripple_10m: passband ripple peak to peak up to 0.95 fc, 10 MHz mode | at most 1.5 dB | 3.008 dB | ff_hot, 85 C, 1.14 V | 1.635 | 2.047 | 3.008 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_20m: passband ripple peak to peak up to 0.95 fc, 20 MHz mode | at most 1.5 dB | 2.536 dB | ff_hot, 85 C, 1.14 V | 1.943 | 2.215 | 2.536 | missed (pending) | nf_bq3 extracted, rest schematic |
| atten_10m: attenuation at 2 fc below the DC gain, 10 MHz mode | at least 45 dB | 54.45 dB | ss_cold, 85 C, 1.14 V | 55.39 | 54.45 | 55.57 | met | nf_bq3 extracted, rest schematic |
| atten_20m: attenuation at 2 fc below the DC gain, 20 MHz mode | at least 45 dB | 54.1 dB | ss_cold, 85 C, 1.26 V | 55.22 | 54.1 | 56 | met | nf_bq3 extracted, rest schematic |
| noise: input-referred noise 10 kHz to 10 MHz, 10 MHz mode, from .noise | at most 150 uVrms | 138 uVrms | ss_cold, 85 C | 137.7 | 138 | 129.2 | met | nf_bq3 extracted, rest schematic |
| noise_stretch: stretch: input-referred noise 10 kHz to 10 MHz | at most 100 uVrms | 138 uVrms | ss_cold, 85 C | 137.7 | 138 | 129.2 | stretch, missed | nf_bq3 extracted, rest schematic |
| hd3: HD3, 200 mVppd differential at 1 MHz, 10 MHz mode | at most -40 dBc | -57.62 dBc | ss_cold | -61.26 | -57.62 | -67.25 | met | nf_bq3 extracted, rest schematic |
| hd3_stretch: stretch: HD3, 200 mVppd differential at 1 MHz | at most -50 dBc | -57.62 dBc | ss_cold | -61.26 | -57.62 | -67.25 | stretch, met | nf_bq3 extracted, rest schematic |
| offset: differential output offset, mean +- 3 sigma of 30 mismatch samples | -20 to 20 mV | -5.278 mV | ss_cold, 3sigma of 30 samples | -4.962 | -5.278 | -4.976 | met | nf_bq3 extracted, rest schematic |
| power: supply power, each mode, from a transient | at most 2.4 mW | 1.892 mW | tt | 1.892 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel_tt: channel selection in a transient of the whole filter, typical corner | at least 45 dB | 60.37 dB | tt | 60.37 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel: channel selection in a transient of the whole filter, every corner | at least 45 dB | 58.08 dB | ss_cold | 60.37 | 58.08 | 59.18 | met | nf_bq3 extracted, rest schematic |
| loop_bq1: phase margin of the local loops of the Q 0.684 cell | at least 45 deg | 47.93 deg | ff_hot | 48.21 | 49.02 | 47.93 | met | nf_bq3 extracted, rest schematic |
| loop_bq2: phase margin of the local loops of the Q 1.810 cell | at least 20 deg | 24.39 deg | ff_hot | 24.96 | 25.5 | 24.39 | met | nf_bq3 extracted, rest schematic |
| loop_bq3: phase margin of the local loops of the Q 6.51 cell | at least 6 deg | 6.502 deg | ss_cold | 6.941 | 6.502 | 7.843 | met | nf_bq3 extracted, rest schematic |
| loop_gain_margin: gain margin of every local loop | at least 10 dB | 36.89 dB | ff_hot | 38.2 | 39.06 | 36.89 | met | nf_bq3 extracted, rest schematic |
| startup_time: bias current within 2% of its final value, after VDD reaches 95%, fast and slow ramps | at most 10 us | 1.277 us | ss_cold | 0.6536 | 1.277 | 0.2953 | met | nf_bq3 extracted, rest schematic |
| startup_state: bias current after a supply ramp over that of a run started in the working state | 0.98 to 1.02 | 1  | tt | 1 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_fc: -3 dB frequency of the SystemVerilog model against the transistors, each mode and simulator | -3 to 3 % | no figure | 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in  | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_10m: 200 mVppd at 0.95 fc, 10 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -8.614 dB | ss_cold | -4.573 | -8.614 | -0.6501 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_20m: 200 mVppd at 0.95 fc, 20 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -7.735 dB | ss_cold | -4.43 | -7.735 | -1.188 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_headroom: least V_DS - V_dsat of the devices that carry the band-edge swing, both modes | at least 100 mV | -644.2 mV | ff_hot | -635.3 | -598.1 | -644.2 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_f0: f0 of nf_bq2 and nf_bq3 over f0 of nf_bq1 against the design's ratios, both modes | -1 to 1 % | 4.107 % | ss_cold, 85 C, 1.26 V | -2.034 | 4.107 | 3.436 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q12: fitted Q of nf_bq1 and nf_bq2 against 0.684 and 1.810, both modes | -3 to 3 % | 6.156 % | ss_cold, -20 C, 1.26 V | -2.858 | 6.156 | -6.052 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q3: fitted Q of nf_bq3 against 6.51, both modes | -4 to 4 % | -9.066 % | ff_hot, 85 C, 1.14 V | -6.682 | 5.246 | -9.066 | missed (pending) | nf_bq3 extracted, rest schematic |
| f0_supply: each cell's f0 at the row's supply against 1.2 V, same temperature and code, both modes | -0.5 to 0.5 % | -0.6032 % | ss_cold, -20 C, 1.14 V | -0.5461 | -0.6032 | -0.5419 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_codes: passband ripple to 0.95 fc at trim codes 0 and 15, both modes (every code must hold) | at most 1.5 dB | 3.816 dB | ss_cold, 85 C, 1.26 V | 3.553 | 3.816 | 2.739 | missed (pending) | nf_bq3 extracted, rest schematic |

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

Run: `signoff run signoff/nf_bq3.toml`, report build/signoff/nf_bq3/report.json (sha256 39462d7292ff, written 2026-12-23 20:52 UTC), verdict OPEN.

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
| bq3_q | tt | -0.8594 % (schematic) |
| bq3_q | ss_cold | 5.18 % (schematic) |
| bq3_q | ff_hot | -6.556 % (schematic) |

## Error budget by cell

### Noise

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it stands for (total times the square root of its share). Same run.

| point | input noise (uVrms) | bq1 % / uVrms | bq2 % / uVrms | bq3 % / uVrms | buf % / uVrms | bias % / uVrms | mirror % / uVrms |
|---|---|---|---|---|---|---|---|
| ff_hot, -20 C | 96.7 | 28.2 / 51.4 | 27.2 / 50.4 | 39.3 / 60.6 | 5.2 / 22.0 | 0.0 / 1.3 | 0.1 / 2.9 |
| ff_hot, 85 C | 129.2 | 26.3 / 66.3 | 27.2 / 67.3 | 41.0 / 82.7 | 5.4 / 30.1 | 0.0 / 1.4 | 0.1 / 3.2 |
| ss_cold, -20 C | 104.3 | 26.9 / 54.1 | 28.0 / 55.2 | 40.8 / 66.6 | 4.2 / 21.3 | 0.0 / 1.5 | 0.1 / 3.4 |
| ss_cold, 85 C | 138.0 | 25.3 / 69.4 | 27.8 / 72.7 | 42.3 / 89.8 | 4.5 / 29.3 | 0.0 / 1.5 | 0.1 / 3.7 |
| tt, -20 C | 104.4 | 26.1 / 53.3 | 27.3 / 54.5 | 42.1 / 67.8 | 4.3 / 21.5 | 0.0 / 1.9 | 0.2 / 4.1 |
| tt, 85 C | 137.7 | 24.7 / 68.5 | 27.2 / 71.9 | 43.3 / 90.6 | 4.6 / 29.6 | 0.0 / 1.8 | 0.1 / 4.4 |

Total against the limits: worst 138.0 uVrms at ss_cold, 85 C (limit 150 uVrms: met; stretch 100 uVrms: missed).

### HD3

Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, over its output's fundamental), and that part carried to the filter's output over the output's fundamental. The approximation: each stage passes its input's third harmonic on as a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left out). The parts add as phasors, not as dB.

| point | HD3 at the output (dBc) | nf_bq1: own / at output | nf_bq2: own / at output | nf_bq3: own / at output | nf_buf: own / at output |
|---|---|---|---|---|---|
| ff_hot | -67.3 | -67.0 / -65.1 | -89.0 / -88.3 | -74.5 / -74.5 | -105.1 / -105.1 |
| ss_cold | -57.6 | -59.7 / -57.7 | -80.8 / -80.0 | -90.7 / -90.7 | -96.2 / -96.2 |
| tt | -61.3 | -63.1 / -61.2 | -84.2 / -83.5 | -88.2 / -88.2 | -100.6 / -100.6 |

Total against the limit (the sign-off run): worst -57.6 dBc at ss_cold (limit -40 dBc: met; stretch -50 dBc: met).

### Cut-off error

From the trim bench's in-situ fits of each cell (its output over its input in the chain, nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, the trim, moves); each cell's f0 error is against that scale, its Q error against the design; its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its ripple is that chain's ripple to 0.95 of its own fc. The common scale's share is the trim residual and common drift. The predicted fc leaves out the buffer and anything the second-order fits miss; the residual says how far they hold.

**10 MHz mode.** At the point of the largest cut-off error (ff_hot, -20 C, 1.26 V): the measured fc is +2.85 % from 10 MHz, the budget's prediction +4.16 % (residual -1.26 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | +3.52 | | |
| nf_bq1 | +0.45 | +0.15 | +0.09 | +0.08 / +0.00 | 0.59 |
| nf_bq2 | -1.64 | +1.83 | -0.38 | -0.46 / +0.07 | 0.89 |
| nf_bq3 | +1.22 | +3.25 | +0.92 | +0.65 / +0.24 | 0.88 |
| interaction of the cells (together less the sum) | | | -0.00 | | |
| the three cells together, as fitted | | | +0.62 | | 1.14 |
| predicted (the scale and the cells together) | | | +4.16 | | |
| measured (trim bench) | | | +2.85 | | 1.97 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 10 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | +0.26 | ss_cold, -20 C, 1.14 V | 0.82 | ss_cold, -20 C, 1.26 V |
| nf_bq2 | +0.51 | ss_cold, -20 C, 1.26 V | 1.07 | ss_cold, -20 C, 1.26 V |
| nf_bq3 | -1.54 | ss_cold, -20 C, 1.14 V | 1.74 | ss_cold, -20 C, 1.26 V |

Totals over every point, 10 MHz mode: measured fc error -2.43 to +2.85 % (limit +-8 %: met); predicted -1.37 to +4.16 %; residual (measured over predicted) -2.82 to -0.50 %. The filter's ripple 0.61 to 3.01 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

**20 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -3.53 % from 20 MHz, the budget's prediction +0.00 % (residual -3.53 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| common scale (trim residual and common drift) | | | +1.19 | | |
| nf_bq1 | +0.68 | -6.05 | -0.06 | +0.12 / -0.18 | 0.83 |
| nf_bq2 | -1.06 | -1.73 | -0.36 | -0.29 / -0.07 | 0.86 |
| nf_bq3 | +0.39 | -9.07 | -0.66 | +0.21 / -0.84 | 1.02 |
| interaction of the cells (together less the sum) | | | -0.10 | | |
| the three cells together, as fitted | | | -1.18 | | 1.02 |
| predicted (the scale and the cells together) | | | +0.00 | | |
| measured (trim bench) | | | -3.53 | | 2.54 (the filter's) |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 12 points of the 20 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.37 | ss_cold, 85 C, 1.26 V | 0.92 | ss_cold, 85 C, 1.26 V |
| nf_bq2 | -0.36 | ff_hot, 85 C, 1.14 V | 0.86 | ff_hot, 85 C, 1.14 V |
| nf_bq3 | -0.66 | ff_hot, 85 C, 1.14 V | 1.13 | ss_cold, 85 C, 1.26 V |

Totals over every point, 20 MHz mode: measured fc error -3.53 to +1.79 % (limit +-8 %: met); predicted -1.44 to +3.29 %; residual (measured over predicted) -3.53 to -0.61 %. The filter's ripple 0.98 to 2.54 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

## Plots

![response](plots/response_corners.png)

The filter's response at every trim point (code searched at 1.2 V / 27 C and held), both modes (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 366eca98b46f); nf_bq3 extracted, the other blocks schematic.

![cells](plots/cells_tt.png)

Each biquad in the chain, its output over its input, at the first tt point (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 366eca98b46f); nf_bq3 extracted, the other blocks schematic.

![noise_density](plots/noise_density.png)

Input-referred noise density, 10 MHz mode, every noise point (noise bench's noise_in.txt). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 366eca98b46f); nf_bq3 extracted, the other blocks schematic.

![hd3_runs](plots/hd3_runs.png)

The HD3 run at each corner: 200 mVppd at 1 MHz, the output over the 5-period window and its harmonics (hd3 bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 366eca98b46f); nf_bq3 extracted, the other blocks schematic.

![edge_runs](plots/edge_runs.png)

The band-edge run at each corner: 200 mVppd at 0.95 fc in each mode (edge bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 366eca98b46f); nf_bq3 extracted, the other blocks schematic.

![layout](plots/layout_nf_bq3.png)

The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).
