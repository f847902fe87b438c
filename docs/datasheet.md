# newel-follower datasheet (first whole circuit, schematic)

**Stale: this page still holds the first circuit's figures (schematic, cascoded nf_bq3).** The
second circuit's figures are in the README's results table; rewriting this page with the error
budget by cell stands in signoff/pending (datasheet_budget).

Every figure here is from schematic ngspice runs (blocks with estimated wire loads) on the kit's
models, from the whole sign-off run `signoff run signoff/newel_follower.toml` unless another run is
named. No figure comes from an extracted layout or from the model; neither exists yet. The table of
the specification's rows is in the README.

## Pins

| pin | function |
|---|---|
| VDD, VSS | 1.14 to 1.26 V supply |
| INP, INN | differential input, common mode 0.80 V, from a 200 ohm differential source |
| OUTP, OUTN | differential output, common mode about 0.66 V at tt, 2 pF a side |
| BW20 | 0: 10 MHz mode, 1: 20 MHz mode (static CMOS level) |
| TRIM3..TRIM0 | capacitor trim code, binary; code 0 is the least capacitance (highest cut-off) |

## Operating point at tt, 1.2 V, 27 C (code 6, 10 MHz mode)

From the chain's operating point (scratch ngspice run of the same netlists and fixture as the
benches).

| block | current a side | levels |
|---|---|---|
| nf_bq1 | 74 uA (M1), 70 uA (level shift) | O 0.25 V, D 0.68 V |
| nf_bq2 | 175 uA | O 0.67 V, D 0.32 V |
| nf_bq3 | 209 uA (M1 185, level shift 24) | O 0.26 V, C1 0.50 V, D 0.72 V |
| nf_buf | 153 uA | out 0.66 V |
| nf_bias + nf_mirror | 78 uA in all | IREF 10 uA |

Supply power 1.80 mW in either mode (power bench, tt).

## Capacitance

MIM capacitance of the banks, both sides, all units (bank A and bank B, full trim arrays), computed
from the cells' `.param` values, not from a run:
nf_bq1 131 pF, nf_bq2 192 pF, nf_bq3 253 pF, and nf_bq3's two 4 pF bypass capacitors: about
583 pF, about 0.39 mm^2 at 1.5 fF/um^2 (the plan's area figure was 0.25 mm^2; it is no limit).

## Response

![response](plots/response_tt.png)

The filter's response at tt's four supply and temperature crossings, code held (trim bench).

![cells](plots/cells_tt.png)

Each cell's response in the chain (its output over its input), 10 MHz mode, tt, -20 C, 1.14 V.
Both plots: schematic; run `signoff run signoff/newel_follower.toml`, trim bench at tt; drawn by
`docs/make_plots.py`.

## Noise split

Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (noise bench, every
corner and both temperature ends): nf_bq1 41-50%, nf_bq2 26-31%, nf_bq3 17-31%, nf_buf 2-5%, bias
and mirror below 0.01% (their noise is common to both sides). Input-referred totals: 116-125 uVrms
at -20 C, 184-193 uVrms at 85 C.

## Not yet in this datasheet

The error budget that splits noise, distortion and cut-off error by cell (the distortion and
cut-off error by cell are not measured yet); extracted-layout figures; the model's figures.
