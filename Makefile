PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/orit.sim.channel/spec/channel/tt

.PHONY: all calibrate test pytest signoff gmid rtl layout clean

all: calibrate

# venv
$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# gm/ID tables
gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: gmid/sweep.py | $(PYTHON)
	$(PYTHON) gmid/sweep.py --out build/gmid

# calibration logic for d_cosim
rtl: build/rtl/orit_cal.vvp

build/rtl/orit_cal.vvp: rtl/orit_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# core layout and its picture
PYTHON_EXE ?= python3
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/core.gds doc/plots/core_layout.png

# whole-channel calibration at typical
calibrate: $(PYTHON) rtl layout
	signoff sim signoff/orit.toml channel --corner tt --samples 0
	$(PYTHON) scripts/plot_channel.py $(CHANNEL_RUN)/channel.txt build/plots/calibration.png
	@echo "plot: build/plots/calibration.png"

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: $(PYTHON) gmid rtl layout
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
