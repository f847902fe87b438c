* newel-follower bench fixture, the one source, load and pin set of every whole-filter bench
* (every bench deck in benches/ includes it, the command benches' decks as nf.ngspice fills them).
* The filter (cells/newel_follower.spice, included by the bench) is driven from a 200 ohm
* differential source (100 ohm a leg) at the input common mode 0.80 V and loaded with 2 pF a side.
* The bench itself supplies:
*   node vdd   the supply source (DC {vdd}, or a ramp);
*   node sig   the differential input signal in volts (sig = v(inp0) - v(inn0));
*   node bw    the mode pin BW20 (0: 10 MHz, VDD: 20 MHz), DC or driven by a CMOS gate;
*   .param code  the trim code TRIM<3:0>, binary, 0 the least capacitance;
*   .param code_after, t_code  the code TRIM<3:0> takes from t_code on, in 1 ns (the channel
*                selection's mode change loads the other mode's code, as a receiver's
*                calibration does; every other bench holds code_after = code).
vcm cm 0 0.8
eip inp0 cm sig 0 0.5
ein inn0 cm sig 0 -0.5
rp inp0 inp 100
rn inn0 inn 100
vt0 t0 0 pwl(0 {(floor(code/1) - 2*floor(code/2))*vdd} {t_code} {(floor(code/1) - 2*floor(code/2))*vdd}
+ {t_code + 1n} {(floor(code_after/1) - 2*floor(code_after/2))*vdd})
vt1 t1 0 pwl(0 {(floor(code/2) - 2*floor(code/4))*vdd} {t_code} {(floor(code/2) - 2*floor(code/4))*vdd}
+ {t_code + 1n} {(floor(code_after/2) - 2*floor(code_after/4))*vdd})
vt2 t2 0 pwl(0 {(floor(code/4) - 2*floor(code/8))*vdd} {t_code} {(floor(code/4) - 2*floor(code/8))*vdd}
+ {t_code + 1n} {(floor(code_after/4) - 2*floor(code_after/8))*vdd})
vt3 t3 0 pwl(0 {(floor(code/8) - 2*floor(code/16))*vdd} {t_code} {(floor(code/8) - 2*floor(code/16))*vdd}
+ {t_code + 1n} {(floor(code_after/8) - 2*floor(code_after/16))*vdd})
xdut vdd 0 inp inn outp outn bw t0 t1 t2 t3 newel_follower
cl1 outp 0 2p
cl2 outn 0 2p
