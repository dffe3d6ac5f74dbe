# MODEL RECORDS
# The long records of the real-number model, outside CI: linearity at every corner, and DEM records at
# 27 C on five mismatch samples at each corner's process and supply. doc/records.md is written from the run.
.PHONY: records
records: build
	git describe --always --dirty > build/records.commit
	signoff sim records/cistemp_records.toml records --corner tt,ss_cold,ff_hot -j 3 --samples 5
	tclsh tools/records_doc.tcl build/signoff/cistemp_records.sim.records build/records.commit > doc/records.md

# DATASHEET PLOTS
# From a sign-off run (SIGNOFF_RUN) and a records run (RECORDS_RUN); the PNGs are committed.
SIGNOFF_RUN ?= build/signoff/cistemp
RECORDS_RUN ?= build/signoff/cistemp_records.sim.records
.PHONY: plots
plots:
	python3 tools/datasheet_plots.py $(SIGNOFF_RUN) $(RECORDS_RUN) doc
