# Transmit baseband reconstruction filter

PYTHON ?= python3
VENV := .venv
SIGNOFF ?= signoff
CONFIG := signoff/txfilter.toml
BENCHES := ac noise loop startup tran hd3 headroom pd pd_pulse iq_power model
CORNER ?= tt
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all venv generated benches test check signoff clean noise-devices pairings cm-step dac-cm layout layout-png \
	trim-corners iq-corners loop-codes \
	record record-plot iq-mismatch swing datasheet plots

all: venv generated benches

# Python packages in a local venv
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# DAC tone sources, generated and committed
generated: benches/dac_1m.inc benches/op_setup_trim_iq.inc

benches/dac_1m.inc: benches/dac_tone.py
	$(PYTHON) benches/dac_tone.py 1e6 0.8 $@

# trim drive nodesets of both channels of the pair, from those of the single filter
benches/op_setup_trim_iq.inc: benches/op_setup_trim.inc
	{ echo "* starting point of both channels' trim drive and plates, txfilter_iq as xiq"; \
	  echo "* generated from op_setup_trim.inc by make benches/op_setup_trim_iq.inc; do not edit"; \
	  for channel in i q; do grep '^\.nodeset' $< | sed "s/xdut\.xcore\./xiq.xcore_$$channel./g"; done; } > $@

# every bench at one corner in parallel, figures printed
# The mismatch samples are left to make check, so that the figures come in minutes.
JOBS ?= $(shell nproc)

benches: venv generated layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/benches

test: venv generated
	KLAYOUT_PYTHON="$(KLAYOUT_PYTHON)" $(VENV)/bin/pytest -q tests

# ota2 layout from the kit's PCells, and its picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/ota2.gds

build/gds/ota2.gds: layout/ota2.py
	$(KLAYOUT_PYTHON) layout/ota2.py $@

layout-png: build/gds/ota2.gds
	$(KLAYOUT_PYTHON) layout/plot_ota2.py build/gds/ota2.gds doc/ota2_layout.png

signoff: venv generated layout
	$(SIGNOFF) run signoff/ota2.toml
	$(SIGNOFF) run $(CONFIG)

check: layout
	$(MAKE) venv generated
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build $(VENV)

# per-device noise at the noisiest corner
noise-devices: generated layout
	$(SIGNOFF) sim $(CONFIG) noise --corner ss_hot
	benches/noise_devices.sh build/signoff/txfilter.sim.noise/spec/noise/ss_hot

# corner pairings left out of sign-off, and the common-mode step
pairings: generated layout
	$(SIGNOFF) run sweeps/pairings.toml

cm-step: generated layout
	$(SIGNOFF) sim sweeps/stability.toml cm_step --corner tt

# rows that CI runs at the corners where they bind, here at every corner
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

trim-corners: venv generated layout
	$(SIGNOFF) sim $(CONFIG) trim --corner $(ALL_CORNERS) -j $(JOBS) --out build/corners/trim

iq-corners: venv generated layout
	$(SIGNOFF) sim $(CONFIG) iq --corner $(ALL_CORNERS) --samples 30 -j $(JOBS) --out build/corners/iq

loop-codes: venv generated layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(ALL_CORNERS) -j $(JOBS) --out build/corners/loop

# DAC common-mode range of the headroom rows
dac-cm: layout
	$(PYTHON) benches/dac_cm.py

# long modulated record through the model at every corner, from the model bench of a sign-off run
# (RUN, below) at the checkout's commit
record: venv generated
	$(VENV)/bin/python -m model.record --run $(RUN) $(RECORD_CORNERS)

record-plot: record
	PYTHONPATH=. $(VENV)/bin/python doc/plots/record_spectrum.py doc/record_spectrum.png --run $(RUN)

# expected I-Q mismatch of two channels from the model bench of a run (RUN) at one corner, fixed seed
iq-mismatch: venv
	$(VENV)/bin/python -m model.iq $(RUN)/spec/model/$(CORNER)/parameters.json

# largest output swing, one corner at a time
SWING_CORNERS ?= tt ss_cold ff_hot

swing: generated layout
	@for corner in $(SWING_CORNERS); do \
		echo "== swing at $$corner"; \
		$(SIGNOFF) sim sweeps/swing.toml swing --corner $$corner --out build/swing/$$corner; status=$$?; \
		grep -E "^(swing|gain_ss_db)" build/swing/$$corner/spec/swing/$$corner/run.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# datasheet row tables from a sign-off run, named by LABEL (for example its commit)
RUN ?= build/signoff/txfilter
LABEL ?=

datasheet:
	$(PYTHON) doc/tables.py $(RUN) $(if $(LABEL),--label "$(LABEL)")

# datasheet plots, from their own runs of the ac and noise benches
plots: venv generated layout layout-png
	$(VENV)/bin/python doc/plots/response.py
	$(VENV)/bin/python doc/plots/noise.py
