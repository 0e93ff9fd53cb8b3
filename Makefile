SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := bias clamp core error_amp pin_input zero_ref
GENERATED := bias clamp code_mirror floating_resistor error_amp pin_input zero_ref
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists schematics layout layout-plot model test pytest signoff ratio-table window crossings thd-amplitude load-step zero-settling datasheet clean

# The whole compensator at tt, R at every code.
all: netlists layout
	signoff sim signoff/begonia.toml sweep --corner tt --out build/sweep | tee build/sweep.log

netlists: $(NETLISTS)

# xschem writes no netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem/core.spice: xschem/code_mirror.sch xschem/code_mirror.sym xschem/floating_resistor.sch xschem/floating_resistor.sym

# The leaf schematics are typed out by their scripts. This writes fresh copies
# into build/gen, which signoff compares with the committed ones.
schematics:
	mkdir -p build/gen
	for cell in $(GENERATED); do python3 xschem/$$cell.py build/gen || exit 1; done

# LAYOUT
# The drawn core. Magic's log is kept, as it is long and rarely read.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || { tail -n 20 build/layout/core.log; exit 1; }
	grep -q '^core:' build/layout/core.log || { tail -n 20 build/layout/core.log; echo "magic wrote no core"; exit 1; }
	python3 layout/extblock.py $@

# A picture of the drawn core for the documents.
layout-plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	python3 layout/plot.py $< $(PDK_ROOT)/ihp-sg13g2 $@

# BEHAVIOURAL MODEL
model: build/model/begonia.osdi

build/model/begonia.osdi: model/begonia.va
	mkdir -p build/model
	openvaf $< -o $@

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# Each configuration runs whole. OPEN and PASS exit 0, FAIL and ERROR do not.
signoff: netlists schematics layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Table of R/Rb at tt, 27 C and 3.3 V for the ratio bench. The sim's own
# verdict is ignored because its post script reads the table being made.
ratio-table: netlists
	-signoff sim signoff/begonia.toml ratio --corner tt --at temp=27 --at vdd=3.3 --out build/ratio-table
	python3 meas/ratio.py table build/ratio-table/spec/ratio meas/ratio_tt.csv

# RECORDS
# Runs too long or too many for CI, written into doc/records/ as tables.
RECORDS := signoff sim benches/records.toml
RECORD = python3 meas/records.py build/records/$@.log

# R against the terminals' common mode at codes 1 and 15, on the corners
# with the least room (ss_hot_fastpassive, ss_cold) and the least linear pairs.
window: netlists
	mkdir -p build/records doc/records
	$(RECORDS) window --corner tt,ss_hot,ss_cold,ss_hot_fastpassive,ff_cold_slowpassive --at code=1,15 \
	  --out build/records/window -j 4 | tee build/records/$@.log
	$(RECORD) "Terminal window around zref" "make window" doc/records/window.rst

# THD against amplitude, the buck's load step and node zero's settling, on
# the model fitted at each corner by the model bench. A corner whose fit
# failed is written into the record as a failure.
MODEL_RECORD = python3 meas/model_records.py
model_run = $(foreach corner,$(2),--run $(corner)=build/records/$(1)/spec/model/$(corner))

thd-amplitude: netlists layout model
	mkdir -p build/records doc/records
	-$(RECORDS) model --corner tt,ff_cold_slowpassive --out build/records/$@ -j 2 | tee build/records/$@.log
	$(MODEL_RECORD) thd doc/records/thd_amplitude.rst $(call model_run,$@,tt ff_cold_slowpassive) --command "make $@"

load-step: netlists layout model
	mkdir -p build/records doc/records
	-$(RECORDS) model --corner tt,ss_hot,ff_cold --out build/records/$@ -j 3 | tee build/records/$@.log
	$(MODEL_RECORD) load-step doc/records/load_step.rst $(call model_run,$@,tt ss_hot ff_cold) \
	  --command "make $@" --plot doc/load_step.png

zero-settling: netlists layout model
	mkdir -p build/records doc/records
	-$(RECORDS) model --corner tt,ss_hot,ff_cold --out build/records/$@ -j 3 | tee build/records/$@.log
	$(MODEL_RECORD) settling doc/records/zero_settling.rst $(call model_run,$@,tt ss_hot ff_cold) --command "make $@"

# DATASHEET
# Plots for the documents, from benches run into build/datasheet. The sims'
# verdicts are ignored, because --corner also puts rows meant for tt alone
# (ratio_table) on the other corners. plots.py fails on any run that left no
# value or waveform.
DATASHEET := signoff sim signoff/begonia.toml

datasheet: netlists layout model
	mkdir -p build/datasheet
	-$(DATASHEET) model --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_fastpassive,ff_cold_slowpassive -j 3 \
	  --out build/datasheet/model | tee build/datasheet/model.log
	-$(DATASHEET) ratio --corner tt,ss_hot,ss_cold,ff_cold --at code=1,15 -j 3 \
	  --out build/datasheet/ratio | tee build/datasheet/ratio.log
	-$(DATASHEET) thd --corner tt -j 3 --out build/datasheet/thd | tee build/datasheet/thd.log
	-$(DATASHEET) flat --corner ss_hot,tt --at code=1 -j 3 --out build/datasheet/flat | tee build/datasheet/flat.log
	-$(DATASHEET) amplifier --corner tt --at code=1 -j 3 \
	  --out build/datasheet/amplifier | tee build/datasheet/amplifier.log
	-$(DATASHEET) startup --corner tt --at code=1 --at temp=27 --at vdd=2.7 -j 3 \
	  --out build/datasheet/startup | tee build/datasheet/startup.log
	python3 meas/plots.py build/datasheet doc

# The shortest bench of each block at the crossings, each corner at its own
# temperature and supply. A missed row is recorded like any other figure, so
# a miss does not stop the loop.
CROSSING_BENCHES := startup ratio thd amplifier zref
crossings: netlists
	mkdir -p build/records doc/records
	: > build/records/$@.log
	for corner in ss_cold:-40:2.7 ff_hot_low:125:2.7 ss_hot_fastpassive:125:2.7 ff_cold_slowpassive:-40:3.6; do \
	  IFS=: read name temp vdd <<< "$$corner"; \
	  { $(RECORDS) $(CROSSING_BENCHES) --corner $$name --at temp=$$temp --at vdd=$$vdd --at code=1,15 \
	    --samples 0 --out build/records/crossings_$$name -j 4 || true; } | tee -a build/records/$@.log; \
	  { $(RECORDS) compensator --corner $$name --at temp=$$temp --at vdd=$$vdd \
	    --out build/records/crossings_$${name}_compensator || true; } | tee -a build/records/$@.log; \
	done
	$(RECORD) "Crossings" "make crossings" doc/records/crossings.rst

clean:
	rm -rf build
