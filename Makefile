# ---------------------------------------------------------------------------
# Makefile   layout, plots, tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS   := signoff/osastim.toml signoff/multibias_core.toml signoff/output_stage.toml signoff/gain_prescaler.toml \
             signoff/offset_dac.toml signoff/multibias_generator.toml
PULSE     := build/signoff/osastim.sim.pulse/spec/pulse/typical/pulse.dat
CORE      := build/gds/multibias_core.gds
OUTPUT    := build/gds/output_stage.gds
PRESCALER := build/gds/gain_prescaler.gds
OFFSET    := build/gds/offset_dac.gds
GENERATOR := build/gds/multibias_generator.gds
MODEL     := build/models/osastim_channel.osdi

.PHONY: all pulse plots layout layout-plot extract model record record-compare dwell edge-charge plain-pulse linearity-full test gmid mismatch crossings clean

all: layout pulse

# main function at the typical corner, on the drawn core
pulse: layout model
	signoff sim signoff/osastim.toml pulse --corner typical --samples 0
	python3 design/plot_pulse.py $(PULSE) doc/plots/pulse.png

# datasheet curves from the run folders of the last make test, and the
# transfer curve from the last make linearity-full at the typical corner
RUNS := build/signoff/osastim/spec
FULL := build/linearity_full/typical/spec/linearity_full/typical
plots:
	PYTHONPATH=. python3 design/plot_curves.py linearity $(FULL)/linearity.dat doc/plots/linearity.png
	PYTHONPATH=. python3 design/plot_curves.py wakeup $(RUNS)/wakeup/typical/wakeup.dat doc/plots/wakeup.png
	PYTHONPATH=. python3 design/plot_curves.py compliance $(RUNS)/compliance/slow/compliance.dat doc/plots/compliance.png
	PYTHONPATH=. python3 design/plot_curves.py gain $(RUNS)/gain/typical/run.log doc/plots/gain.png
	PYTHONPATH=. python3 design/plot_curves.py offset $(RUNS)/offset/typical/run.log doc/plots/offset.png

# drawn blocks, and their pictures
layout:
	python3 design/layout/multibias_core.py $(CORE)
	python3 design/layout/output_stage.py $(OUTPUT)
	python3 design/layout/gain_prescaler.py $(PRESCALER)
	python3 design/layout/offset_dac.py $(OFFSET)
	python3 design/layout/multibias_generator.py $(GENERATOR)

# extracted netlists of the drawn output stage, gain prescaler and offset
# DAC, with their fingers merged, for the channel's benches
MERGED := output_stage gain_prescaler offset_dac
extract: layout
	for cell in $(MERGED); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	mkdir -p build/extracted/merged
	for cell in $(MERGED); do \
	    python3 design/layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# behavioural model, compiled for ngspice
model: $(MODEL)

$(MODEL): models/osastim_channel.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

layout-plot: layout
	klayout -zz -r design/layout/plot_layout.py -rd gds=$(CORE) -rd png=doc/plots/multibias_core.png
	klayout -zz -r design/layout/plot_layout.py -rd gds=$(OUTPUT) -rd png=doc/plots/output_stage.png -rd width=1200
	klayout -zz -r design/layout/plot_layout.py -rd gds=$(PRESCALER) -rd png=doc/plots/gain_prescaler.png
	klayout -zz -r design/layout/plot_layout.py -rd gds=$(OFFSET) -rd png=doc/plots/offset_dac.png -rd width=1200
	klayout -zz -r design/layout/plot_layout.py -rd gds=$(GENERATOR) -rd png=doc/plots/multibias_generator.png

# CI's test command: every configuration, whole, side by side
test: layout model extract
	python3 -m pytest -q tests
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

gmid:
	python3 design/gmid.py

# mismatch budget by block, 20 seeds a block
mismatch:
	python3 design/mismatch.py

# model card and INL record of the record seed, outside CI
record:
	python3 design/model_record.py

# the record against the transistor linearity bench at the same seed, outside CI
record-compare:
	python3 design/model_compare.py

# the sequencer's timing on the transistor channel, outside CI
CORNER ?= typical
dwell: layout model
	signoff sim design/dwell.toml dwell --corner $(CORNER) --samples 0 --out build/dwell/$(CORNER)

# charge of the spikes at the phase edges, 1 ns step limit, outside CI
edge-charge: layout model
	signoff sim design/edge_charge.toml edge_charge --corner $(CORNER) --samples 0 --out build/edge_charge/$(CORNER)

# every code of both phases, the full transfer curve, outside CI
linearity-full: layout model
	signoff sim design/linearity_full.toml linearity_full --corner $(CORNER) --samples 0 --out build/linearity_full/$(CORNER)

# five pulses from a plain deck with the kit's options, outside CI
plain-pulse: layout model
	signoff sim design/plain_pulse.toml plain_pulse --corner $(CORNER) --samples 0 --out build/plain_pulse/$(CORNER)

# short benches at the crossings of the ranges, outside CI
crossings: layout model
	python3 design/crossings.py

clean:
	rm -rf build
