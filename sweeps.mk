# sweeps outside CI, recorded in doc/sweeps.md
SWEEP_OUT     ?= /tmp/sweeps
SWEEP_JOBS    ?= 1
SWEEP_SAMPLES ?= 30
SWEEP_CORNERS := tt slow fast
SWEEP_RUNS    := $(foreach c,$(SWEEP_CORNERS),$(c)=$(SWEEP_OUT)/pulses/$(c))
SWEEP_STAMPS  := $(foreach c,$(SWEEP_CORNERS),$(SWEEP_OUT)/pulses/$(c).done)
CHECK_CORNERS := $(SWEEP_CORNERS)
CHECK_RUNS    := $(foreach c,$(CHECK_CORNERS),$(c)=$(SWEEP_OUT)/ratepulses/$(c))
CHECK_STAMPS  := $(foreach c,$(CHECK_CORNERS),$(SWEEP_OUT)/ratepulses/$(c).done)

# say the command, run it, print its exit and wall time
timed = t0=$$(date +%s); echo "$@: $(1)"; $(1); rc=$$?; \
	echo "$@: exit $$rc, wall $$(( $$(date +%s) - t0 )) s"; exit $$rc

.PHONY: sweep-pulses sweep-rate-pulses sweep-deemphasis sweep-rate sweep-formation sweep-mismatch sweep-bathtub

sweep-pulses: $(SWEEP_STAMPS)

sweep-rate-pulses: $(CHECK_STAMPS)

# transistor pulses and edges at a corner; the stamp keeps the run until a deck's source changes
SWEEP_SOURCES := spice/tx_driver.sp spice/predrv.sp spice/sst_out.sp layout/sst_out.tcl \
                 benches/pulse.py benches/channel.sp

$(SWEEP_OUT)/pulses/%.done: $(SWEEP_SOURCES) tests/cases/replica_%.txt | setup
	@$(call timed,$(PYTHON) benches/sweeps.py run --out $(SWEEP_OUT)/pulses --corner $* --jobs $(SWEEP_JOBS))
	@touch $@

# transistor pulse of a lone 1 at each rate
$(SWEEP_OUT)/ratepulses/%.done: $(SWEEP_SOURCES) tests/cases/replica_%.txt | setup
	@$(call timed,$(PYTHON) benches/sweeps.py run --bench rate_pulse --out $(SWEEP_OUT)/ratepulses --corner $* --jobs $(SWEEP_JOBS))
	@touch $@

sweep-deemphasis: setup $(SWEEP_STAMPS)
	@$(call timed,$(PYTHON) benches/sweeps.py deemphasis $(SWEEP_RUNS) > $(SWEEP_OUT)/deemphasis.md)
	@cat $(SWEEP_OUT)/deemphasis.md

# pulses formed from the edges against the transistor pulses at 3 Gb/s
sweep-formation: setup $(SWEEP_STAMPS)
	@$(call timed,$(PYTHON) benches/sweeps.py formation $(SWEEP_RUNS) > $(SWEEP_OUT)/formation.md)
	@cat $(SWEEP_OUT)/formation.md

sweep-rate: setup $(SWEEP_STAMPS) $(CHECK_STAMPS)
	@$(call timed,$(PYTHON) benches/sweeps.py rate $(CHECK_RUNS) > $(SWEEP_OUT)/rate.md)
	@cat $(SWEEP_OUT)/rate.md
	@$(call timed,$(PYTHON) benches/sweeps.py channel-rate $(SWEEP_RUNS) > $(SWEEP_OUT)/channel-rate.md)
	@cat $(SWEEP_OUT)/channel-rate.md

# signoff's samples, seeds 1..N; -j 1 holds the blocks bench to three ngspice runs at once
sweep-mismatch: setup
	@mkdir -p $(SWEEP_OUT)
	@$(call timed,signoff sim signoff/lane.toml blocks --corner tt --samples $(SWEEP_SAMPLES) -j 1 --out $(SWEEP_OUT)/mismatch_tt > $(SWEEP_OUT)/mismatch_tt.log 2>&1)
	@$(call timed,$(PYTHON) benches/sweeps.py mismatch $(SWEEP_OUT)/mismatch_tt --corner tt --samples $(SWEEP_SAMPLES) > $(SWEEP_OUT)/mismatch.md)
	@cat $(SWEEP_OUT)/mismatch.md

sweep-bathtub: setup $(SWEEP_OUT)/pulses/slow.done
	@$(call timed,$(PYTHON) benches/bathtub_plot.py $(SWEEP_OUT)/pulses/slow --corner slow)
