# ---------------------------------------------------------------------------
# Makefile   pulse plot, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG := signoff/osastim.toml
PULSE  := build/signoff/osastim.sim.pulse/spec/pulse/typical/pulse.dat

.PHONY: all pulse test gmid layout layout-plot clean

all: pulse

# main function at the typical corner
pulse:
	signoff sim $(CONFIG) pulse --corner typical --samples 0
	python3 design/plot_pulse.py $(PULSE) doc/plots/pulse.png

# CI's test command
test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)

gmid:
	python3 design/gmid.py

# drawn multibias core, and its picture
layout:
	python3 design/layout/multibias_core.py build/gds/multibias_core.gds

layout-plot: layout
	klayout -zz -r design/layout/plot_layout.py -rd gds=build/gds/multibias_core.gds -rd png=doc/plots/multibias_core.png

clean:
	rm -rf build
