PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := limiter trim_dac strongarm
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl generated layout sim test pytest signoff pending clean cal-logic crossings curves records datasheet FORCE

all: rtl generated layout

# LOGIC
rtl: build/rtl/taurx_cal.vvp

build/rtl/taurx_cal.vvp: rtl/taurx_cal.sv rtl/taurx_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/taurx_cal_tb.vvp: rtl/tb/taurx_cal_tb.sv rtl/taurx_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The bench prints its own failures and unknowns; a run that prints neither has failed.
cal-logic: build/rtl/taurx_cal_tb.vvp
	vvp -n $< > build/rtl/cal_logic.log
	grep -E '^(FAIL|UNKNOWN)' build/rtl/cal_logic.log || true
	grep -E '^failures = [0-9]+$$' build/rtl/cal_logic.log
	grep -E '^unknowns = [0-9]+$$' build/rtl/cal_logic.log

# LAYOUT
# Each drawn block is one klayout.db script; the GDS is built, never committed.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) $< $@

# GENERATED BENCH INPUTS
generated:
	mkdir -p build/generated
	$(PYTHON) -m taurx.light --repeats 3 build/generated/light_prbs7.inc
	cmp build/generated/light_prbs7.inc benches/light_prbs7.inc
	$(PYTHON) -m taurx.light --start-ns 4500 --repeats 2 build/generated/light_prbs7_dark_spell.inc
	cmp build/generated/light_prbs7_dark_spell.inc benches/light_prbs7_dark_spell.inc

benches/light_prbs7.inc:
	$(PYTHON) -m taurx.light --repeats 3 $@

benches/light_prbs7_dark_spell.inc:
	$(PYTHON) -m taurx.light --start-ns 4500 --repeats 2 $@

# WHOLE CHANNEL AT TYPICAL, 10 uA
# signoff sim exits non-zero when a row misses, which must not stop the plot. A run that failed
# leaves no record, and then the plot step fails.
sim: all
	-$(SIGNOFF) sim signoff/taurx.toml channel --corner tt --at ipk=10u
	$(PYTHON) -m taurx.plot build/signoff/taurx.sim.channel/spec doc/channel_tt_10u.png

# DATASHEET CURVES
# Drawn from the run folders of a signoff run (make curves RUN=build/signoff/NAME). Each curve is
# removed before it is drawn, so a curve that fails leaves no stale picture behind. The threshold
# histogram fails until every figure in THRESHOLD_FIGURES has a row and values in the run.
RUN ?= build/signoff/taurx
WORST ?= ss_hot
THRESHOLD_FIGURES ?= threshold.error_mv yield.error_mv
CURVES := $(foreach corner,tt $(WORST),$(foreach ipk,10u 500u,doc/curves/eye_$(corner)_ipk_$(ipk).png)) \
	doc/curves/agc_tt_ipk_500u.png doc/curves/noise_tt.png \
	doc/curves/threshold.png

curves: $(CURVES)

doc/curves/eye_%.png: FORCE
	@rm -f $@ && mkdir -p $(@D)
	$(PYTHON) -m taurx.curves eye $(RUN)/spec/channel/$*/channel.txt $@

doc/curves/agc_%.png: FORCE
	@rm -f $@ && mkdir -p $(@D)
	$(PYTHON) -m taurx.curves agc $(RUN)/spec/channel/$*/channel.txt $@

doc/curves/noise_%.png: FORCE
	@rm -f $@ && mkdir -p $(@D)
	$(PYTHON) -m taurx.curves noise $(RUN)/spec/noise/$*/noise_density.txt $(RUN)/spec/noise/$*/transimpedance.txt $@

doc/curves/threshold.png: FORCE
	@rm -f $@ && mkdir -p $(@D)
	$(PYTHON) -m taurx.curves threshold $(RUN)/spec/values.csv signoff/taurx.toml $@ $(THRESHOLD_FIGURES:%=--figure %)

# The characterisation table of the same run, one column a corner. RUN_NAME says which run it was.
RUN_NAME ?= the run in $(RUN)

doc/characterisation.md: FORCE
	$(PYTHON) -m taurx.characterisation $(RUN)/spec/values.csv "$(RUN_NAME)" > $@.new
	mv $@.new $@

datasheet: curves doc/characterisation.md

FORCE:

# TESTS AND SIGN-OFF
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MODEL RECORDS, OUTSIDE CI
# PWD at 10 uA over a PRBS-15 pattern from the model, fed by the model bench's block figures of a
# signoff run at each corner. The results are recorded in the note "Model records".
records:
	$(PYTHON) -m taurx.records $(RUN) --corner tt --corner ss_cold --corner ss_hot --corner ff_cold

# CORNER CROSSINGS, OUTSIDE CI
# Each block's shortest bench at the crossings that the supply, temperature and process ranges
# allow. The figures are recorded in the note "Corner crossings".
CROSSINGS := tt,ss_cold,ff_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSINGS_LOW := ss_cold,ff_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSS := $(SIGNOFF) sim signoff/crossings/crossings.toml
# The acquire bench from maximum gain at the supply and temperature crossings of tt, ss and ff devices
LEVELS := 10u,50u,150u,500u

crossings: all
	-$(CROSS) bias_levels --corner $(CROSSINGS) -j 2
	-$(CROSS) startup --corner $(CROSSINGS) --at ramp=100n,100u --at temp=-40,125 -j 2
	-$(CROSS) limiter --corner tt -j 2
	-$(CROSS) limiter --corner $(CROSSINGS_LOW) --at vdd=1.62,1.57 -j 2
	-$(CROSS) trim_dac --corner $(CROSSINGS) -j 2
	-$(CROSS) strongarm --corner $(CROSSINGS) --samples 0 -j 2
	-$(CROSS) d2c --corner $(CROSSINGS) --samples 0 -j 2
	-$(CROSS) tia_dc --corner $(CROSSINGS) -j 2
	-$(CROSS) headroom_tia --corner tt -j 2
	-$(CROSS) headroom_tia --corner $(CROSSINGS_LOW) --at vdd=1.62,1.57 -j 2
	-$(CROSS) noise --corner $(CROSSINGS) -j 2
	-$(CROSS) swing_ratio --corner $(CROSSINGS) -j 2
	-$(SIGNOFF) sim signoff/taurx.toml acquire --corner tt --at vdd=1.62,1.98 --at temp=-40,125 --at ipk=$(LEVELS) -j 2
	-$(SIGNOFF) sim signoff/taurx.toml acquire --corner ss_cold --at vdd=1.98 --at temp=-40,125 --at ipk=$(LEVELS) -j 2
	-$(SIGNOFF) sim signoff/taurx.toml acquire --corner ff_cold --at vdd=1.62 --at temp=-40,125 --at ipk=$(LEVELS) -j 2
	-$(SIGNOFF) sim signoff/taurx.toml acquire --corner ff_cold --at vdd=1.98 --at temp=125 --at ipk=$(LEVELS) -j 2

clean:
	rm -rf build
