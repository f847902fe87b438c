"""newel-follower measurement code: ngspice runs and readers, and the figures taken from them.

sweep     reads ngspice wrdata files
measure   cut-off, ripple, attenuation and DC gain of a low-pass response
fit       second-order section fit and the all-pole slope check
trim      successive-approximation search of the cap trim code
spectrum  tone amplitudes and HD3 from a transient, over whole periods
noise     integrated rms noise from a noise density sweep
loop      phase and gain margins of a return ratio
ngspice   model header editing, deck filling from benches/, batch runs with log checks, and the
          parts the command benches (nf.benches) and the model bench (nf.model) share
"""
