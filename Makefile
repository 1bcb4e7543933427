PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/orit.sim.channel/spec/channel/tt

.PHONY: all calibrate test pytest signoff gmid rtl layout extract lef yield headroom pair_ac crosstalk clean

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

# calibration logic for d_cosim: one channel's, and the pair's behind one instance
rtl: build/rtl/orit_cal.vvp build/rtl/orit_pair.vvp

build/rtl/orit_cal.vvp: rtl/orit_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/orit_pair.vvp: rtl/orit_pair.sv rtl/orit_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s orit_pair -o $@ $^

# block layouts and their pictures
PYTHON_EXE ?= python3
BLOCKS := core dac comparator bias channel
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@ doc/plots/$*_layout.png

# the channel places the four blocks' own GDS
build/gds/channel.gds: build/gds/core.gds build/gds/dac.gds build/gds/comparator.gds build/gds/bias.gds

# each block's netlist for simulation: Magic's extraction, parallel fingers merged
extract: $(BLOCKS:%=build/extracted/%_merged.spice)

.SECONDARY: $(BLOCKS:%=build/gds/%.gds) $(BLOCKS:%=build/extracted/%.spice)

build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# the channel's abstract for a digital top level, committed as lef/channel.lef
lef: build/lef/channel.lef

build/lef/%.lef: build/gds/%.gds layout/lef.py
	mkdir -p build/lef
	$(PYTHON_EXE) layout/lef.py $< $@

# whole-channel calibration at typical
calibrate: $(PYTHON) rtl extract
	signoff sim signoff/orit.toml channel --corner tt --samples 0
	$(PYTHON) scripts/plot_channel.py $(CHANNEL_RUN)/channel.txt build/plots/calibration.png
	@echo "plot: build/plots/calibration.png"

# calibration yield over 10,000 modelled channels a corner, drawn like 40 samples of cal_yield
YIELD_RUN := build/yield
yield: $(PYTHON) rtl extract
	signoff sim signoff/orit.toml cal_yield --corner ss_cold,ss_hot --samples 40 --out $(YIELD_RUN)
	$(PYTHON) -m model.calibration_yield $(YIELD_RUN)/spec/cal_yield --corners ss_cold ss_hot --count 10000 --out $(YIELD_RUN) | tee $(YIELD_RUN)/yield.txt
	$(PYTHON) scripts/plot_residuals.py $(YIELD_RUN) build/plots/residuals.png

# gain and phase of q against i at 100 kHz, and the image rejection they allow, on 40 pair samples a corner
PAIR_AC_RUN := build/pair_ac
pair_ac: $(PYTHON) extract
	signoff sim signoff/iq.toml pair_ac --corner ss_cold,ss_hot --samples 40 --out $(PAIR_AC_RUN)
	$(PYTHON) scripts/plot_pair_ac.py $(PAIR_AC_RUN)/spec/pair_ac build/plots/pair_ac.png > $(PAIR_AC_RUN)/pair_ac.txt
	cat $(PAIR_AC_RUN)/pair_ac.txt
	@echo "plot: build/plots/pair_ac.png"

# q idle at mid-scale while i calibrates and amplifies a tone, at tt and ff_hot
CROSSTALK_RUN := build/crosstalk
crosstalk: $(PYTHON) rtl extract
	signoff sim signoff/iq.toml crosstalk --corner tt,ff_hot --samples 0 --out $(CROSSTALK_RUN)

# saturation margin of every device at ss_cold and ff_hot, into doc/notes/channel-headroom.md
headroom: $(PYTHON) rtl extract
	signoff sim signoff/orit.toml headroom --corner ss_cold,ff_hot --samples 0 --out build/headroom
	$(PYTHON) scripts/headroom_table.py build/headroom/spec/headroom doc/notes/channel-headroom.md

# the stream-out test places the drawn channel
pytest: $(PYTHON) build/gds/channel.gds
	$(PYTHON) -m pytest -q

# signoff splits its jobs evenly among the planted faults, which run after the rows, so the
# model's fault (80 cal_yield samples) would get a third of them. Three jobs a core keep
# every core busy through both phases; each ngspice run has one thread.
SIGNOFF_JOBS ?= $(shell echo $$((3 * $$(nproc))))

signoff: $(PYTHON) gmid rtl extract lef
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
