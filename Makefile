# newel-follower: tests, one bench at one corner, the whole sign-off.
CONFIG := signoff/newel_follower.toml
PY     ?= python3
B      ?= trim
C      ?= tt

.PHONY: test main bench signoff crossings mismatch devices clean model model-record bias buf mim

# the measurement code's tests (the README's test command)
test:
	$(PY) -m pytest -q

# the main job: the whole filter at the typical corner (trim search, responses of both modes,
# then the channel-selection transient with the BW20 change mid-run)
main:
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) chansel --corner tt

# one bench at one corner: make bench B=noise C=ss_cold
bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

# the SystemVerilog model against the transistors at the typical corner (nf/model.py): the code
# searched and held, each cell fitted, the model in Icarus and Verilator, fc_err_pct
model:
	signoff sim $(CONFIG) model --corner tt

# outside CI: long 802.11ax-like multitone records through the model in both simulators, on the
# parameters of the last `make model`; writes docs/model.md (ripple, attenuation, run times)
model-record:
	$(PY) model/long_record.py

# the whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

# outside CI: each block's shortest bench at the crossings the ranges allow (docs/crossings.md),
# and fc and ripple over 10 fixed-seed mismatch samples at tt (docs/mismatch.md)
crossings:
	$(PY) design/outside_ci.py crossings

mismatch:
	$(PY) design/outside_ci.py mismatch

# outside CI: nf_bias and nf_mirror alone at one corner, each copy at 1.14, 1.2 and 1.26 V
# (benches/bias.sp): make bias CORNER=ss_cold
CORNER ?= tt
bias:
	$(PY) design/bias.py $(CORNER)

# outside CI: nf_buf alone at one corner (benches/buf.sp): gain, droop, bandwidth, HD3, headroom
buf:
	$(PY) design/buf.py $(CORNER)

# outside CI: the channel's MIM area by cell, and nf_bq3's as drawn (after make layout)
mim:
	$(PY) design/mim_area.py

# every MOS of the filter in fingers of at most 10 um (also a test)
devices:
	$(PY) -m nf.devices

clean:
	rm -rf build .pytest_cache

# the drawn nf_bq3: layout/nf_bq3.py writes build/gds/nf_bq3.gds (sizes from cells/nf_bq3.spice);
# then layout/latchup.py holds every part of its NMOS diffusion within the kit's LU.b reach of a
# substrate tie (the kit's deck, as signoff runs it, passes a shape when any part of it is in reach)
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/nf_bq3.py
	klayout -zz -r layout/latchup.py -rd gds=build/gds/nf_bq3.gds

# outside CI: one biquad alone at one corner (benches/cell.sp, nf/cell.py): its level table at
# 1.14 V, input CM -50/0/+50 mV; its code searched alone, f0, Q and slope in both modes; the
# damping terms of rule 3 and the fold's delay. make cell C=nf_bq3 CORNER=ss_cold; the drawn
# nf_bq3 as its extracted netlist: make cell C=nf_bq3 CORNER=tt EXTRACTED=path/to/nf_bq3.spice
CORNER ?= tt
EXTRACTED ?=
.PHONY: cell
cell:
	$(PY) -m nf.cell $(C) $(CORNER) $(EXTRACTED)
