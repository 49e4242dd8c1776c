PDK_ROOT ?= /opt/pdk
CORNER ?= tt
KIT_LIB = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# the macro worked on, sky130 (the lower band) or sg13g2 (the upper band): its netlists,
# benches and layout scripts sit in folders of this name
MACRO = sky130
CONFIG_sky130 = signoff/breadthband.toml
CONFIG_sg13g2 = signoff/breadthband_sg13g2.toml
CONFIG = $(CONFIG_$(MACRO))

# what a macro's benches need built first; the upper band is not drawn yet
BUILT_sky130 = layout
BUILT_sg13g2 =
BUILT = $(BUILT_$(MACRO))

.PHONY: block-%

# one block bench in plain ngspice, at one kit corner
block-%: benches/$(MACRO)/blocks/%.sp
	mkdir -p build/blocks/$*
	printf '.lib $(KIT_LIB) $(CORNER)\n' > build/blocks/$*/kit.spice
	cd build/blocks/$* && ngspice -b $(CURDIR)/$< > run.log 2>&1 || { tail -20 run.log; exit 1; }
	! grep -E '^Error|rror:' build/blocks/$*/run.log
	grep -E '^[a-z0-9_]+ = ' build/blocks/$*/run.log


# trim_dac code sweep with device mismatch, ten fixed seeds at tt
block-trim_dac-mismatch: benches/$(MACRO)/blocks/trim_dac_mismatch.sp ip/$(MACRO)/trim_dac.sp
	mkdir -p build/blocks/trim_dac_mismatch
	printf '.lib $(KIT_LIB) tt\n' > build/blocks/trim_dac_mismatch/kit.spice
	cd build/blocks/trim_dac_mismatch && for seed in 1 2 3 4 5 6 7 8 9 10; do \
	  printf '.option seed=%s\n' $$seed > seed.spice; \
	  ngspice -b $(CURDIR)/$< > run_seed$$seed.log 2>&1 || { tail -20 run_seed$$seed.log; exit 1; }; \
	  ! grep -E '^Error|rror:' run_seed$$seed.log || exit 1; \
	done
	cd build/blocks/trim_dac_mismatch && awk ' \
	  FNR == 1 { n++; seed[n] = FILENAME; gsub(/[^0-9]/, "", seed[n]) } \
	  $$2 == "=" { value[n, $$1] = $$3 } \
	  END { \
	    bad = (n != 10); \
	    for (k = 1; k <= n; k++) { \
	      if (!((k, "dnl_max_lsb") in value && (k, "monotonic") in value && (k, "iout_code0_ua") in value && (k, "iout_code1_ua") in value)) { \
	        print "seed " seed[k] ": figures missing"; bad = 1; continue } \
	      dnl = value[k, "dnl_max_lsb"] + 0; \
	      printf "mismatch_seed%s_dnl_max_lsb = %s\n", seed[k], dnl; \
	      printf "mismatch_seed%s_monotonic = %s\n", seed[k], value[k, "monotonic"]; \
	      if (dnl < 1e-4) { print "seed " seed[k] ": no mismatch in the result"; bad = 1 } \
	      if (dnl > worst) worst = dnl; \
	      good += (value[k, "monotonic"] == 1); \
	      unit[k] = value[k, "iout_code1_ua"] - value[k, "iout_code0_ua"]; sum += unit[k] } \
	    mean = sum / n; \
	    for (k = 1; k <= n; k++) spread += (unit[k] - mean) ^ 2; \
	    printf "mismatch_dnl_max_lsb = %s\n", worst; \
	    printf "mismatch_monotonic_samples = %d\n", good; \
	    printf "mismatch_unit_sigma_pct = %.3g\n", 100 * sqrt(spread / (n - 1)) / mean; \
	    exit (bad || good != n) }' \
	  $(foreach seed,1 2 3 4 5 6 7 8 9 10,run_seed$(seed).log)

# layout in magic from the kit's generators, one block or the whole core
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS = $(basename $(notdir $(filter-out layout/$(MACRO)/common.tcl layout/$(MACRO)/build.tcl,$(wildcard layout/$(MACRO)/*.tcl))))

.PHONY: layout $(addprefix layout-,$(LAYOUT_BLOCKS))

layout: build/layout/breadthband_core.gds build/layout/breadthband_core.lef

$(addprefix layout-,$(LAYOUT_BLOCKS)): layout-%: build/layout/%.gds

build/layout/breadthband_core.gds: $(filter-out layout/$(MACRO)/breadthband_core.tcl,$(wildcard layout/$(MACRO)/*.tcl))

build/layout/%.gds: layout/$(MACRO)/%.tcl layout/$(MACRO)/common.tcl layout/$(MACRO)/build.tcl
	mkdir -p build/layout
	BLOCK=$* $(MAGIC) layout/$(MACRO)/build.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# the core's LEF abstract, written with its GDS
build/layout/breadthband_core.lef: build/layout/breadthband_core.gds
	test -s $@

# picture of the drawn core for the documents
.PHONY: layout-png
layout-png: build/layout/breadthband_core.gds layout/render.py
	python3 layout/render.py $< doc/layout.png --width 700 --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# behavioural model, compiled for ngspice
.PHONY: model
model: build/model/breadthband.osdi

build/model/breadthband.osdi: model/breadthband.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test typical trim-target crossings

setup:
	command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	test -x /usr/bin/time || { apt-get update -qq && apt-get install -y -qq time; }
	python3 -m pip install --quiet --disable-pip-version-check -e '.[test]'

# the main job at typical: power-up, trim and the test tone through the whole macro
typical: setup $(BUILT) model
	signoff sim $(CONFIG) function --corner tt

# input resistance and transconductance at every code, from which the trim target is set
trim-target: $(BUILT)
	signoff sim $(CONFIG) trim_target --corner tt

# every bench once at the crossings the locked corners leave out, into doc/crossings.rst
crossings: layout
	python3 -m breadthband.crossings --macro $(MACRO)

# the transient benches at tt at their step, half of it and the step they replaced, into doc/datasheet/steps.rst
.PHONY: steps
steps: layout
	python3 -m breadthband.steps --macro $(MACRO)

# the wake from off at every locked corner, a reported figure, into doc/datasheet/wake_from_off.rst
.PHONY: wake-from-off
wake-from-off: layout
	python3 -m breadthband.wake_from_off --macro $(MACRO)

# group delay drift with temperature and supply at each process and passive corner, into doc/ranging.rst
.PHONY: ranging
ranging: layout
	python3 -m breadthband.ranging --macro $(MACRO)

# the model's two-tone sweep and group delay at every corner, into doc/model_records.rst
.PHONY: records
records: layout model
	python3 -m breadthband.records --macro $(MACRO)

# what an integrator takes: extracted netlist, Touchstone files after trim, compiled model
.PHONY: views
views: layout model
	python3 -m breadthband.views --macro $(MACRO)

# tables and curves of doc/datasheet.rst from the last sign-off run of signoff/breadthband.toml
.PHONY: datasheet
datasheet: setup
	test -f build/signoff/breadthband/spec/values.csv || { echo "no sign-off run in build/signoff/breadthband: run make test first"; exit 1; }
	python3 -m breadthband.datasheet --macro $(MACRO)

# unit tests, then every sign-off configuration in full, then what is still open
test: setup layout model
	python3 -m pytest -q tests
	mkdir -p build
	for config in $(CONFIGS); do \
	  /usr/bin/time -o build/signoff-time.txt -f '%e %U %S' signoff run $$config || exit 1; \
	  awk -v config=$$config '{ printf "sign-off run of %s: %.0f s wall, %.0f s of processor time (%.0f s user, %.0f s system), %.1f minutes of one core\n", config, $$1, $$2 + $$3, $$2, $$3, ($$2 + $$3) / 60 }' build/signoff-time.txt; \
	  python3 -m breadthband.runtimes build/signoff/$$(basename $$config .toml) || exit 1; \
	done
	@echo "signoff/pending, figures and parts not met yet:"
	@cat signoff/pending

# the upper band's noise factor split into the plan's terms at tt and ss_hot, from its
# last sign-off run, into doc/noise_terms_sg13g2.rst
.PHONY: noise-terms
noise-terms: setup
	python3 -m breadthband.noise_terms --macro sg13g2 --out doc/noise_terms_sg13g2.rst
