# ---------------------------------------------------------------------------
# Makefile   pulse plot, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG := signoff/osastim.toml
PULSE  := build/signoff/osastim.sim.pulse/spec/pulse/typical/pulse.dat

.PHONY: all pulse test gmid crossings clean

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

# short benches at the crossings, outside CI
crossings:
	python3 design/crossings.py

clean:
	rm -rf build
