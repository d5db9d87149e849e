SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MAIN_BENCHES := gain noise thd supply function
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := gm_fb_block rt_block bias_block gain loop powerup
CROSSINGS := ss_cold_high,ff_hot_low,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,tt_hot_low_bcs,ff_cold_high_wcs

process_tt := tt
temp_tt := 27
process_ss_cold := ss
temp_ss_cold := -40
process_ss_hot := ss
temp_ss_hot := 125
process_ff_cold := ff
temp_ff_cold := -40
process_ff_hot := ff
temp_ff_hot := 125

.PHONY: all venv tables sizing gds extracted picture main check test signoff pending crossings mismatch sweeps characterise clean datasheet chopped

all: sizing main

# PYTHON ENVIRONMENT
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# GM/ID TABLES
build/sizing/%/done: sizing/gmid.sp
	mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/
	rm -f $(@D)/*.txt
	sed -e 's|MODELS|$(MODELS)|' -e 's|SECTION|mos_$(process_$*)|' -e 's|TEMPERATURE|$(temp_$*)|' \
	    -e 's|OUTPUT|$*|g' sizing/gmid.sp > $(@D)/gmid.sp
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b gmid.sp > gmid.log 2>&1
	! grep -i "error" $(@D)/gmid.log
	touch $@

tables: $(foreach corner,$(CORNERS),build/sizing/$(corner)/done)

sizing: venv tables
	$(PY) -m sizing.size --tables build/sizing

# CORE LAYOUT AND ITS MERGED EXTRACTION
gds: venv
	$(PY) layout/core.py --out build/gds

extracted: gds
	signoff extract signoff/pga_core.toml pga_core
	$(PY) layout/merge.py build/extracted/pga_core.spice build/merged/pga_core.spice

picture: gds
	$(PY) doc/core_picture.py build/gds/pga_core.gds doc/pga_core.png

# WHOLE AMPLIFIER AT TYPICAL
main: extracted
	@for bench in $(MAIN_BENCHES); do signoff sim signoff/pga.toml $$bench --corner tt || exit 1; done

# CHECKS
test: venv
	$(PY) -m pytest -q tests

signoff: extracted
	mkdir -p build
	@status=0; for config in $(CONFIGURATIONS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# SWEEPS OUTSIDE CI
JOBS ?= 2

crossings: venv
	mkdir -p build/sweeps
	signoff sim sweeps/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/sweeps/crossings | tee build/sweeps/crossings.txt

mismatch: extracted
	mkdir -p build/sweeps
	signoff sim sweeps/mismatch.toml offset cmrr --corner tt --samples 300 -j $(JOBS) --out build/sweeps/mismatch_tt | tee build/sweeps/mismatch_tt.txt
	signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30 -j $(JOBS) --out build/sweeps/mismatch_corners | tee build/sweeps/mismatch_corners.txt
	signoff sim sweeps/mismatch.toml gain --corner tt --samples 30 -j $(JOBS) --out build/sweeps/mismatch_gain | tee build/sweeps/mismatch_gain.txt

sweeps: crossings mismatch
	$(PY) doc/sweeps.py build/sweeps --commit $$(git rev-parse --short HEAD) > doc/sweeps.md

# Each run's exit status is kept beside its printout and every run is tried, so that the page
# lists a failed run instead of make stopping before it is written.
CHARACTERISE := build/characterise
TEMPERATURES := tt_minus40,tt_minus15,tt_0,tt,tt_50,tt_75,tt_100,tt_125
LOCKED := tt,ss_cold,ss_hot,ff_cold,ff_hot
CHARACTERISE_SIM := signoff sim sweeps/characterise.toml
CHOP_CLOCKS := 200k,400k,600k,800k

characterise: extracted
	rm -rf $(CHARACTERISE)
	mkdir -p $(CHARACTERISE)
	date +%s > $(CHARACTERISE)/start
	$(CHARACTERISE_SIM) char_gain_temperature --corner $(TEMPERATURES) -j $(JOBS) --out $(CHARACTERISE)/gain_temperature | tee $(CHARACTERISE)/gain_temperature.txt; echo $$? > $(CHARACTERISE)/gain_temperature.status
	$(CHARACTERISE_SIM) char_range --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/range | tee $(CHARACTERISE)/range.txt; echo $$? > $(CHARACTERISE)/range.status
	$(CHARACTERISE_SIM) char_psrr --corner tt --samples 30 -j $(JOBS) --out $(CHARACTERISE)/psrr | tee $(CHARACTERISE)/psrr.txt; echo $$? > $(CHARACTERISE)/psrr.status
	$(CHARACTERISE_SIM) char_code_step --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/code_step | tee $(CHARACTERISE)/code_step.txt; echo $$? > $(CHARACTERISE)/code_step.status
	$(CHARACTERISE_SIM) char_overload --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/overload | tee $(CHARACTERISE)/overload.txt; echo $$? > $(CHARACTERISE)/overload.status
	$(CHARACTERISE_SIM) char_noise --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/noise | tee $(CHARACTERISE)/noise.txt; echo $$? > $(CHARACTERISE)/noise.status
	$(CHARACTERISE_SIM) char_response --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/response | tee $(CHARACTERISE)/response.txt; echo $$? > $(CHARACTERISE)/response.status
	$(CHARACTERISE_SIM) char_adc_kick --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/adc_kick | tee $(CHARACTERISE)/adc_kick.txt; echo $$? > $(CHARACTERISE)/adc_kick.status
	$(CHARACTERISE_SIM) model --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/model | tee $(CHARACTERISE)/model.txt; echo $$? > $(CHARACTERISE)/model.status
	$(CHARACTERISE_SIM) char_iref --corner $(LOCKED) -j $(JOBS) --out $(CHARACTERISE)/iref | tee $(CHARACTERISE)/iref.txt; echo $$? > $(CHARACTERISE)/iref.status
	$(CHARACTERISE_SIM) char_chop_frequency --corner tt --at clk_freq=$(CHOP_CLOCKS) --samples 2 -j $(JOBS) --out $(CHARACTERISE)/chop_frequency | tee $(CHARACTERISE)/chop_frequency.txt; echo $$? > $(CHARACTERISE)/chop_frequency.status
	$(PY) doc/characterise.py $(CHARACTERISE) --commit $$(git describe --always --dirty) --jobs $(JOBS) \
	    --plots doc/plots --output doc/characterisation.md

clean:
	rm -rf build

# DATASHEET
# RUN names the sign-off run in build/signoff, for example RUN="the clean-clone CI run of commit abc1234".
CHARACTERISE_RUN ?= the last make characterise
SWEEPS_RUN ?= the last make mismatch

datasheet: venv
	@test -n "$(RUN)" || { echo 'datasheet: name the sign-off run, for example RUN="the clean-clone CI run of commit abc1234"'; exit 1; }
	$(PY) doc/datasheet.py --signoff build/signoff --characterise build/characterise --sweeps build/sweeps \
	    --run "$(RUN)" --characterise-run "$(CHARACTERISE_RUN)" --sweeps-run "$(SWEEPS_RUN)" \
	    --plots doc/plots --picture doc/pga_core.png --output doc/datasheet.md

# CHOPPED MODE OUTSIDE CI
CHOPPED_BENCHES := chop_function chop_supply_dip chop_clock_stop chop_powerup chop_thd chop_loop chop_adc model_chop

chopped: extracted
	mkdir -p build/sweeps
	signoff sim sweeps/chopped.toml $(CHOPPED_BENCHES) --corner $(LOCKED) -j $(JOBS) --out build/sweeps/chopped | tee build/sweeps/chopped.txt
	signoff sim sweeps/chopped.toml chop_offset --corner tt --samples 10 -j $(JOBS) --out build/sweeps/chopped_offset | tee build/sweeps/chopped_offset.txt
