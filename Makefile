NGSPICE ?= ngspice
PYTHON ?= python3

# the system python3 of a fresh machine is externally managed, so pytest, scipy
# and matplotlib go into a virtual environment that also sees its numpy
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

COSIM_DIR := build/chop_clock
COSIM_LIB := build/chop_clock.so
COSIM_SOURCES := rtl/chop_clock_cosim.sv rtl/chop_clock.sv

.PHONY: all build setup step sinad rejection datasheet model-records test layout clean

all: build

build: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v, so with
# SystemVerilog sources it writes ".so", which is renamed here.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module chop_clock_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -n 40 vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { tail -n 40 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := cap_array chopper input_pair

layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# magic waits at its prompt after a script error, so it reads /dev/null
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -n 40 build/layout/$*.log; exit 1; }
	test -f $@ || { tail -n 40 build/layout/$*.log; exit 1; }

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

step: build
	signoff sim signoff/meiro_chop.toml step --corner tt

# full-scale sine at ss_cold, outside CI
sinad: build layout
	signoff sim sweeps/meiro_chop_sweeps.toml sinad --corner ss_cold --out build/sinad

# supply and core rail rejection at tt, outside CI
# nominal devices leave the two halves equal, so that run shows only the numerical floor
JOBS ?= 2
rejection: build layout
	signoff sim sweeps/meiro_chop_sweeps.toml rejection --corner tt --samples 0 --out build/rejection_nominal
	signoff sim sweeps/meiro_chop_sweeps.toml rejection --corner tt --samples 8 -j $(JOBS) --out build/rejection

# tables and plots of doc/datasheet.md from a sign-off run of signoff/meiro_chop.toml, for example
# make datasheet RUN="CI run on dfb703f" VALUES=/path/to/spec/values.csv LEAVE_OUT="dynamic_range model_agreement"
VALUES ?= build/signoff/meiro_chop/spec/values.csv
datasheet: setup
	$(VENV_PYTHON) doc/characteristics.py $(VALUES) --run "$(RUN)" $(if $(LEAVE_OUT),--leave-out $(LEAVE_OUT))
	$(VENV_PYTHON) doc/plot_characteristics.py $(VALUES) --run "$(RUN)"

# the model's long records at tt, outside CI: noise spectrum, transfer function, offset and ripple over 30 samples
MODEL_JOBS ?= 2
model-records: build layout setup
	rm -rf build/model
	mkdir -p build/model
	signoff sim signoff/meiro_chop.toml model --corner tt -j $(MODEL_JOBS) --out build/model_run
	cp build/model_run/spec/model/tt/noise_spectrum.csv build/model_run/spec/model/tt/transfer.csv build/model/
	signoff sim signoff/meiro_chop.toml model --corner tt --samples 30 -j $(MODEL_JOBS) --out build/model_samples
	$(VENV_PYTHON) model/collect_offsets.py build/model_samples > build/model/offsets.csv
	$(VENV_PYTHON) doc/plot_model.py build/model doc

test: setup
	$(VENV_PYTHON) -m pytest -q tests

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
