# sst-tx make targets. Run from the repository root; PDK_ROOT comes from the environment.
#
#   make lane       set-up, then the lane at typical on transistors (prints its figures)
#   make test       set-up, the gearbox netlist from source, pytest, then `signoff run` on every
#                   configuration in signoff/ (the README's test command; CI runs it)
#   make netlist    the gearbox's cell netlist from rtl/tx_gearbox.sv (build/rtl/tx_gearbox.sp)
#   make plots      regenerates the committed plots in doc/

PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
RTL_BUILD  ?= build/rtl
PYTHON     := .venv/bin/python
VENV_STAMP := .venv/.requirements-installed

.PHONY: setup lane test pytest signoff netlist netlist-commit test-gearbox plots clean

# Python packages the project imports, in a venv of the repository's own.
setup: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# The main job: the corner's whole transistor deck at typical (PRBS7 through pads and channel).
lane: setup netlist
	signoff sim signoff/lane.toml lane --corner tt

# The README's test command.
test: setup netlist pytest signoff

pytest: setup netlist
	.venv/bin/pytest -q tests

signoff: setup netlist
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; \
	done

# Gearbox: Yosys maps rtl/tx_gearbox.sv to the kit's standard cells (rtl/synth.tcl writes a gate
# Verilog netlist and a JSON one); rtl/netlist_to_spice.py turns the JSON into the SPICE subcircuit.
netlist: $(RTL_BUILD)/tx_gearbox.sp

$(RTL_BUILD)/tx_gearbox.sp: rtl/tx_gearbox.sv rtl/synth.tcl rtl/netlist_to_spice.py
	mkdir -p $(RTL_BUILD)
	RTL_BUILD=$(RTL_BUILD) yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl
	python3 rtl/netlist_to_spice.py $(RTL_BUILD)/tx_gearbox_syn.json $(CELL_SPICE) > $@.tmp
	mv $@.tmp $@

# The committed copy (signoff's rebuilt check compares it with the one just built).
netlist-commit: $(RTL_BUILD)/tx_gearbox.sp
	cp $(RTL_BUILD)/tx_gearbox.sp spice/tx_gearbox.sp

test-gearbox: setup netlist
	.venv/bin/pytest -q tests/test_gearbox.py

# Committed plots, each from its generator.
plots: setup
	$(PYTHON) benches/channel_plot.py

clean:
	rm -rf build
