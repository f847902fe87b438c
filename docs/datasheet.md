# newel-follower datasheet

**Generated file: do not edit.** Written by `docs/make_datasheet.py` from the sign-off run `signoff run signoff/newel_follower.toml` (report build/signoff/newel_follower/report.json, sha256 32b595e121c9, written 2026-12-24 18:03 UTC, signoff 1.6c, verdict **OPEN**) and its bench folders, and from `signoff run signoff/nf_bq3.toml` (report sha256 445ad9a0508a). Every figure below is from ngspice on the kit's models with nf_bq3 extracted; nf_bank, nf_bias, nf_bq1, nf_bq2, nf_buf, nf_mirror schematic, as the run simulated them; none is from the model. The results and budget tables are generated from the run's files, not typed; the pins, levels and operating range are typed in the script (the cells' headers and the specification).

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
| nf_bq3 out (O3, N cell) | 0.300 to 0.386 V / 0.434 to 0.519 V |
| OUTP/OUTN (nf_buf, P follower) | 0.78 V at ss_cold, 0.70 V at tt, 0.61 V at ff_hot (the sign-off corners) for a 0.30 V input common mode (nf_buf's header, `make buf`, schematic) |
| IREF | 10 uA from the beta multiplier, one 10 uA copy into each block's diode |

## Operating range

The specification's: supply 1.14 to 1.26 V, -20 to 85 C; source 200 ohm differential, load 2 pF a side; signal up to 200 mVppd differential; trim code chosen at 1.2 V and 27 C for the process corner in each mode (as a receiver's calibration does: the 10 MHz mode's code and the 20 MHz mode's, each loaded with BW20) and held across supply and temperature (the codes: Trim, below). Corners run: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, rppd and MIM wcs), ff_hot (ff, 1.26 V, 85 C, bcs); the frequency rows also at 1.14 and 1.26 V, -20 and 85 C of each corner, the noise row at -20 and 85 C.

## Trim

The codes the trim bench searched at 1.2 V and 27 C for each corner's process, one for each mode (the 20 MHz mode's walked from the 10 MHz mode's), and the mode ratio at the trim point with each mode's code and, for comparison, with the 10 MHz mode's code held in both (review DR-29). Same run.

| corner | code, 10 MHz mode | code, 20 MHz mode | least distance from 0 or 15 (LSB) | fc20/fc10 at the trim point | its error against 2 (%) | with the 10 MHz code held (%) |
|---|---|---|---|---|---|---|
| tt | 6 | 6 | 6 | 1.9985 | -0.07 | -0.06 |
| ss_cold | 1 | 1 | 1 | 2.0166 | +0.83 | +1.21 |
| ff_hot | 14 | 14 | 1 | 1.9750 | -1.25 | -1.68 |

## Results at every corner

Each row of the configuration (`signoff/newel_follower.toml` and the locked rows it includes): its limit, the worst figure over every point and where (the report's), the worst at each corner (from the run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma and mean + 3 sigma), the report's status of the row (met; missed; not measured; (pending): the row stands in signoff/pending; stretch rows gate nothing) and the view simulated. Run: `signoff run signoff/newel_follower.toml`, report sha256 32b595e121c9.

| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|
| fc_10m: -3 dB cut-off after trim, 10 MHz mode, extracted core | 9.2 to 10.8 MHz | 9.77 MHz | ss_cold, 85 C, 1.14 V | 10.09 | 9.77 | 9.901 | met | nf_bq3 extracted, rest schematic |
| fc_20m: -3 dB cut-off after trim, 20 MHz mode, extracted core | 18.4 to 21.6 MHz | 19.48 MHz | ff_hot, 85 C, 1.14 V | 19.81 | 19.69 | 19.48 | met | nf_bq3 extracted, rest schematic |
| ripple_10m: passband ripple peak to peak up to 0.95 fc, 10 MHz mode | at most 1.5 dB | 1.808 dB | ss_cold, 85 C, 1.14 V | 0.8983 | 1.808 | 0.9018 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_20m: passband ripple peak to peak up to 0.95 fc, 20 MHz mode | at most 1.5 dB | 1.618 dB | ff_hot, 85 C, 1.14 V | 0.906 | 1.073 | 1.618 | missed (pending) | nf_bq3 extracted, rest schematic |
| atten_10m: attenuation at 2 fc below the DC gain, 10 MHz mode | at least 45 dB | 54.74 dB | ss_cold, 85 C, 1.26 V | 55.24 | 54.74 | 55.96 | met | nf_bq3 extracted, rest schematic |
| atten_20m: attenuation at 2 fc below the DC gain, 20 MHz mode | at least 45 dB | 53.45 dB | ss_cold, 85 C, 1.26 V | 54.66 | 53.45 | 56.08 | met | nf_bq3 extracted, rest schematic |
| noise: input-referred noise 10 kHz to 10 MHz, 10 MHz mode, from .noise | at most 150 uVrms | 147.8 uVrms | ss_cold, 85 C | 130.8 | 147.8 | 124 | met | nf_bq3 extracted, rest schematic |
| noise_stretch: stretch: input-referred noise 10 kHz to 10 MHz | at most 100 uVrms | 147.8 uVrms | ss_cold, 85 C | 130.8 | 147.8 | 124 | stretch, missed | nf_bq3 extracted, rest schematic |
| hd3: HD3, 200 mVppd differential at 1 MHz, 10 MHz mode | at most -40 dBc | -58.51 dBc | ss_cold | -63.47 | -58.51 | -67.71 | met | nf_bq3 extracted, rest schematic |
| hd3_stretch: stretch: HD3, 200 mVppd differential at 1 MHz | at most -50 dBc | -58.51 dBc | ss_cold | -63.47 | -58.51 | -67.71 | stretch, met | nf_bq3 extracted, rest schematic |
| offset: differential output offset, mean +- 3 sigma of 30 mismatch samples | -20 to 20 mV | 7.227 mV | ff_hot, 3sigma of 30 samples | 6.635 | 6.166 | 7.227 | met | nf_bq3 extracted, rest schematic |
| power: supply power, each mode, from a transient | at most 2.4 mW | 2.369 mW | tt | 2.369 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel_tt: channel selection in a transient of the whole filter, typical corner | at least 45 dB | 59.36 dB | tt | 59.36 | - | - | met | nf_bq3 extracted, rest schematic |
| chansel: channel selection in a transient of the whole filter, every corner | at least 45 dB | 59.36 dB | tt | 59.36 | 60.58 | 59.52 | met | nf_bq3 extracted, rest schematic |
| loop_bq1: phase margin of the local loops of the Q 0.684 cell | at least 45 deg | 61.79 deg | tt | 61.79 | 61.84 | 63.08 | met | nf_bq3 extracted, rest schematic |
| loop_bq2: phase margin of the local loops of the Q 1.810 cell | at least 20 deg | 26.79 deg | tt | 26.79 | 26.9 | 27.14 | met | nf_bq3 extracted, rest schematic |
| loop_bq3: phase margin of the local loops of the Q 6.51 cell | at least 6 deg | 14.53 deg | ss_cold | 15.8 | 14.53 | 17.09 | met | nf_bq3 extracted, rest schematic |
| loop_gain_margin: gain margin of every local loop | at least 10 dB | 46.38 dB | ff_hot | 47.65 | 48.92 | 46.38 | met | nf_bq3 extracted, rest schematic |
| startup_time: bias current within 2% of its final value, after VDD reaches 95%, fast and slow ramps | at most 10 us | 1.19 us | ss_cold | 0.6581 | 1.19 | 0.2933 | met | nf_bq3 extracted, rest schematic |
| startup_state: bias current after a supply ramp over that of a run started in the working state | 0.98 to 1.02 | 1  | tt | 1 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_fc: -3 dB frequency of the SystemVerilog model against the transistors, each mode and simulator | -3 to 3 % | no figure | 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in  | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_10m: 200 mVppd at 0.95 fc, 10 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -6.445 dB | ss_cold | -5.07 | -6.445 | -3.33 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_gain_20m: 200 mVppd at 0.95 fc, 20 MHz mode: gain against the small-signal gain | -1.5 to 1.5 dB | -47.54 dB | ss_cold | -7.491 | -47.54 | -2.673 | missed (pending) | nf_bq3 extracted, rest schematic |
| edge_headroom: least V_DS - V_dsat of the devices that carry the band-edge swing, both modes | at least 100 mV | -128.4 mV | ff_hot | -106 | -104.9 | -128.4 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_f0: f0 of nf_bq2 and nf_bq3 over f0 of nf_bq1 against the design's ratios, both modes | -0.5 to 0.5 % | 4.158 % | ss_cold, 85 C, 1.14 V | 1.364 | 4.158 | -2.672 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q12: fitted Q of nf_bq1 and nf_bq2 against 0.684 and 1.810, both modes | -2 to 2 % | 2.063 % | ss_cold, -20 C, 1.26 V | -1.468 | 2.063 | -1.947 | missed (pending) | nf_bq3 extracted, rest schematic |
| track_q3: fitted Q of nf_bq3 against 6.51, both modes | -3 to 3 % | 3.669 % | ss_cold, -20 C, 1.14 V | -2.837 | 3.669 | -3.332 | missed (pending) | nf_bq3 extracted, rest schematic |
| f0_supply: each cell's f0 at the row's supply against 1.2 V, same temperature and code, both modes | -0.5 to 0.5 % | -0.5716 % | ss_cold, -20 C, 1.14 V | -0.4797 | -0.5716 | -0.4637 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_codes: passband ripple to 0.95 fc at trim codes 0 and 15, both modes (every code must hold) | at most 1.5 dB | 3.133 dB | ss_cold, 85 C, 1.14 V | 2.402 | 3.133 | 2.239 | missed (pending) | nf_bq3 extracted, rest schematic |
| ripple_trim: passband ripple to 0.95 fc at tt, 1.2 V, 27 C, each mode's searched code, the worse mode (DR-24) | at most 0.6 dB | 0.7594 dB | tt | 0.7594 | - | - | missed (pending) | nf_bq3 extracted, rest schematic |
| trim_code_margin: least distance of the searched codes (both modes) from the ends of the range 0..15 | at least 1 LSB | 1 LSB | ss_cold | 6 | 1 | 1 | met | nf_bq3 extracted, rest schematic |
| model_ripple_err: model's passband ripple minus the transistors', each mode and simulator (DR-27) | -0.2 to 0.2 dB | no figure | 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in  | - | - | - | not measured (error) (pending) | nf_bq3 extracted, rest schematic |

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

Run: `signoff run signoff/nf_bq3.toml`, report build/signoff/nf_bq3/report.json (sha256 445ad9a0508a, written 2026-12-24 18:04 UTC), verdict OPEN.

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
| bq3_q | tt | 0.09318 % (schematic) |
| bq3_q | ss_cold | 3.582 % (schematic) |
| bq3_q | ff_hot | -2.296 % (schematic) |

## Area: MIM

Every cap_cmim of the three biquads' schematics (cells/*.spice with nf_bank's units; design/mim_area.py, `make mim`), and nf_bq3's MIM layer as drawn (build/gds/nf_bq3.gds, written by `make layout`). Not from the run.

| cell | MIM (um^2), schematic | share of the channel |
|---|---|---|
| nf_bq1 | 170,526 | 27.6 % |
| nf_bq2 | 309,153 | 50.0 % |
| nf_bq3 | 138,807 | 22.4 % |
| channel (I or Q) | 618,485 | 100 % |

The channel's MIM is 3.54 times the kit's recommended 174,800 um^2 of MIM on a whole chip (MIM.gR); a receiver's two channels 7.08 times. Not met: listed in signoff/pending (mim_area).
nf_bq3 as drawn (its MIM layer merged, the arrays' dummy units included): 142,732 um^2, within the kit's 174,800 for the cell (review DR-30)

## Error budget by cell

### Noise

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it stands for (total times the square root of its share). Same run.

| point | input noise (uVrms) | bq1 % / uVrms | bq2 % / uVrms | bq3 % / uVrms | buf % / uVrms | bias % / uVrms | mirror % / uVrms |
|---|---|---|---|---|---|---|---|
| ff_hot, -20 C | 95.9 | 28.7 / 51.4 | 25.8 / 48.7 | 41.0 / 61.4 | 4.4 / 20.2 | 0.0 / 1.3 | 0.1 / 2.6 |
| ff_hot, 85 C | 124.0 | 27.6 / 65.2 | 25.9 / 63.1 | 42.0 / 80.4 | 4.4 / 26.1 | 0.0 / 1.4 | 0.1 / 3.1 |
| ss_cold, -20 C | 113.3 | 27.9 / 59.8 | 25.9 / 57.6 | 41.4 / 72.9 | 4.6 / 24.2 | 0.0 / 2.4 | 0.2 / 5.4 |
| ss_cold, 85 C | 147.8 | 26.2 / 75.6 | 25.8 / 75.0 | 43.2 / 97.2 | 4.6 / 31.6 | 0.0 / 2.6 | 0.2 / 6.8 |
| tt, -20 C | 101.6 | 29.4 / 55.1 | 25.8 / 51.6 | 40.0 / 64.2 | 4.6 / 21.7 | 0.0 / 2.1 | 0.2 / 4.5 |
| tt, 85 C | 130.8 | 28.4 / 69.6 | 25.9 / 66.5 | 40.9 / 83.7 | 4.6 / 28.2 | 0.0 / 2.3 | 0.2 / 5.5 |

Total against the limits: worst 147.8 uVrms at ss_cold, 85 C (limit 150 uVrms: met; stretch 100 uVrms: missed).

### HD3

Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, over its output's fundamental), and that part carried to the filter's output over the output's fundamental. The approximation: each stage passes its input's third harmonic on as a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left out). The parts add as phasors, not as dB.

| point | HD3 at the output (dBc) | nf_bq1: own / at output | nf_bq2: own / at output | nf_bq3: own / at output | nf_buf: own / at output |
|---|---|---|---|---|---|
| ff_hot | -67.7 | -69.3 / -67.3 | -92.0 / -91.2 | -91.3 / -91.3 | -101.6 / -101.6 |
| ss_cold | -58.5 | -60.4 / -58.4 | -84.7 / -84.0 | -88.4 / -88.4 | -93.9 / -93.9 |
| tt | -63.5 | -65.2 / -63.3 | -88.7 / -87.9 | -90.1 / -90.1 | -97.9 / -97.9 |

Total against the limit (the sign-off run): worst -58.5 dBc at ss_cold (limit -40 dBc: met; stretch -50 dBc: met).

### Cut-off error

From the trim bench's in-situ fits of each cell (its output over its input in the chain, nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, the trim, moves); each cell's f0 error is against that scale, its Q error against the design; its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its ripple is that chain's ripple to 0.95 of its own fc. The quantisation is the whole filter's cut-off error at the trim point with the searched code; the rest of the common scale is its drift from there and what the trim made up there for the cells. What the second-order fits miss is each cell's departure from its fitted section at fc (the trim bench's bqK_depart_fc_M_db), and the rest of the chain is the output over the three cells' product (the buffer, and the 200 ohm source into the input pins: rest_droop_M_db); each moves the fitted chain's -3 dB point as a gain step at the edge (nf.budget.offset_fc). The residual is what the budget leaves unexplained.

**10 MHz mode.** At the point of the largest cut-off error (ss_cold, 85 C, 1.14 V): the measured fc is -2.30 % from 10 MHz; the budget explains -2.28 % (residual -0.02 %; the fits alone -2.09 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| quantisation (the whole filter's fc at the trim point, 1.2 V, 27 C) | | | -1.29 | | |
| common scale less the quantisation (drift from the trim point; what the trim made up there) | | | -1.11 | | |
| nf_bq1 | -1.95 | -1.86 | -0.42 | -0.36 / -0.05 | 0.73 |
| nf_bq2 | -0.13 | -0.52 | -0.06 | -0.04 / -0.02 | 0.57 |
| nf_bq3 | +2.12 | -2.20 | +0.89 | +1.11 / -0.18 | 1.31 |
| interaction of the cells (together less the sum) | | | -0.10 | | |
| the three cells together, as fitted | | | +0.32 | | 1.61 |
| predicted by the fits (the scale and the cells together) | | | -2.09 | | |
| nf_bq1's departure from its fitted section at fc | | | +0.22 | | |
| nf_bq2's departure from its fitted section at fc | | | -0.33 | | |
| nf_bq3's departure from its fitted section at fc | | | -0.07 | | |
| the buffer and the source into the pins (droop at fc) | | | -0.01 | | |
| explained (the fits' prediction, the departures and the droop) | | | -2.28 | | |
| measured (trim bench) | | | -2.30 | | 1.81 (the filter's) |
| residual (measured over explained) | | | -0.02 | | |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 15 points of the 10 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.42 | ss_cold, 85 C, 1.14 V | 0.85 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | -0.30 | ff_hot, -20 C, 1.14 V | 0.76 | tt, 85 C, 1.26 V |
| nf_bq3 | +0.91 | ss_cold | 1.31 | ss_cold, 85 C, 1.14 V |

Totals over every point, 10 MHz mode: measured fc error -2.30 to +0.91 % (limit +-8 %: met); predicted by the fits -2.09 to +1.10 % (measured over it -0.64 to +0.03 %); residual (measured over explained) -0.09 to -0.00 %. The filter's ripple 0.65 to 1.81 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

**20 MHz mode.** At the point of the largest cut-off error (ff_hot, 85 C, 1.14 V): the measured fc is -2.58 % from 20 MHz; the budget explains -2.54 % (residual -0.04 %; the fits alone -1.56 %).

| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |
|---|---|---|---|---|---|
| quantisation (the whole filter's fc at the trim point, 1.2 V, 27 C) | | | -1.12 | | |
| common scale less the quantisation (drift from the trim point; what the trim made up there) | | | -0.21 | | |
| nf_bq1 | -0.20 | -1.25 | -0.07 | -0.04 / -0.03 | 0.54 |
| nf_bq2 | -0.45 | -1.95 | -0.20 | -0.12 / -0.08 | 0.74 |
| nf_bq3 | +0.66 | -3.33 | +0.06 | +0.36 / -0.28 | 0.80 |
| interaction of the cells (together less the sum) | | | -0.03 | | |
| the three cells together, as fitted | | | -0.24 | | 1.03 |
| predicted by the fits (the scale and the cells together) | | | -1.56 | | |
| nf_bq1's departure from its fitted section at fc | | | -0.39 | | |
| nf_bq2's departure from its fitted section at fc | | | -0.42 | | |
| nf_bq3's departure from its fitted section at fc | | | -0.11 | | |
| the buffer and the source into the pins (droop at fc) | | | -0.04 | | |
| explained (the fits' prediction, the departures and the droop) | | | -2.54 | | |
| measured (trim bench) | | | -2.58 | | 1.62 (the filter's) |
| residual (measured over explained) | | | -0.04 | | |
| limit | | | +-8 | | 1.5 |

Each cell's worst over the 15 points of the 20 MHz mode:

| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |
|---|---|---|---|---|
| nf_bq1 | -0.29 | ss_cold, 85 C, 1.14 V | 0.78 | ff_hot, -20 C, 1.26 V |
| nf_bq2 | -0.43 | ff_hot, -20 C, 1.14 V | 0.89 | ff_hot, -20 C, 1.14 V |
| nf_bq3 | +0.56 | ss_cold | 0.90 | tt, -20 C, 1.26 V |

Totals over every point, 20 MHz mode: measured fc error -2.58 to +0.90 % (limit +-8 %: met); predicted by the fits -1.89 to +0.98 % (measured over it -1.03 to +0.50 %); residual (measured over explained) -0.08 to +0.02 %. The filter's ripple 0.66 to 1.62 dB (limit 1.5 dB: missed); the ideal chain's 0.51 dB on the same measure.

## Plots

![response](plots/response_corners.png)

The filter's response at every trim point (code searched at 1.2 V / 27 C and held), both modes (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 32b595e121c9); nf_bq3 extracted, the other blocks schematic.

![cells](plots/cells_tt.png)

Each biquad in the chain, its output over its input, at the first tt point (trim bench). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 32b595e121c9); nf_bq3 extracted, the other blocks schematic.

![noise_density](plots/noise_density.png)

Input-referred noise density, 10 MHz mode, every noise point (noise bench's noise_in.txt). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 32b595e121c9); nf_bq3 extracted, the other blocks schematic.

![hd3_runs](plots/hd3_runs.png)

The HD3 run at each corner: 200 mVppd at 1 MHz, the output over the 5-period window and its harmonics (hd3 bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 32b595e121c9); nf_bq3 extracted, the other blocks schematic.

![edge_runs](plots/edge_runs.png)

The band-edge run at each corner: 200 mVppd at 0.95 fc in each mode (edge bench's transient). ngspice; `signoff run signoff/newel_follower.toml` (report sha256 32b595e121c9); nf_bq3 extracted, the other blocks schematic.

![layout](plots/layout_nf_bq3.png)

The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).
