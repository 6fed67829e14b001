CONFIG := signoff/ganmatch.toml
PYTHON ?= python3

corners_tt := tt
corners_slow := slow_cold slow_hot
corners_fast := fast_hot fast_cold
corners_slow_cold := slow_cold
corners_slow_hot := slow_hot
corners_fast_hot := fast_hot
corners_fast_cold := fast_cold
corners_all := tt slow_cold slow_hot fast_hot fast_cold
CORNER_NAMES := tt slow fast slow_cold slow_hot fast_hot fast_cold all
CORNERS = $(if $(CORNER),$(or $(corners_$(CORNER)),$(error CORNER=$(CORNER) is not one of $(CORNER_NAMES))),$(error CORNER is missing: give one of $(CORNER_NAMES)))

.PHONY: all build size sim trim testmode whole startup line mount stability case test pytest signoff clean

all: build
	signoff sim $(CONFIG) lna_sp whole --corner tt --samples 0

build: build/ctrl.vvp build/model/ganmatch.osdi layout

build/ctrl.vvp: rtl/ganmatch_ctrl.sv rtl/ganmatch_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

build/model/ganmatch.osdi: model/ganmatch.va
	mkdir -p build/model
	openvaf $< -o $@

# DRAWN CORE
# Magic reads a stale core.mag from its folder before the script's own cell, so none is kept.
.PHONY: layout layout_png
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/strips.tcl layout/finish.py circuits/lna.sp circuits/bias_mirror.sp circuits/trim_dac.sp
	mkdir -p build/layout
	cd build/layout && rm -f core.mag core_magic.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null >magic.log 2>&1; \
	  status=$$?; grep '^LAYOUT' magic.log; test $$status -eq 0 && test -s core_magic.gds || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/finish.py build/layout/core_magic.gds $@

layout_png: doc/core_layout.png doc/bank_floorplan.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# The Cbyp bank is not drawn. Its floorplan gives lbank in circuits/ganmatch.sp.
doc/bank_floorplan.png: layout/bank.py
	$(PYTHON) layout/bank.py --png $@

# SIZING
# Only values given on the command line count, so a BETA left in the environment
# is no hidden default. The recipe reads them from its environment, where make puts
# command-line variables, because a value with a quote in it would break the shell.
SIZE_NAMES := BETA RS F LS
SIZE_EXAMPLE := make size BETA=100 RS=50 F=2.45e9
SIZE_TAKES := it takes BETA, RS, F and optionally LS
command_line = $(foreach name,$(.VARIABLES),$(if $(filter command line,$(origin $(name))),$(name)))
size_unknown = $(strip $(filter-out $(SIZE_NAMES) PYTHON,$(command_line)))
size_missing = $(strip $(foreach name,BETA RS F,$(if $(and $(filter $(name),$(command_line)),$($(name))),,$(name))))
size_refuse = @echo 'make size: $(1)' >&2; exit 2

size:
	$(if $(size_unknown),$(call size_refuse,unknown variable $(size_unknown): $(SIZE_TAKES)))
	$(if $(size_missing),$(call size_refuse,$(firstword $(size_missing)) is missing: $(SIZE_EXAMPLE)))
	@$(PYTHON) -m ganmatch.size --beta="$$BETA" --rs="$$RS" --f="$$F" $(if $(filter LS,$(command_line)),--ls="$$LS")

# ONE BENCH A CORNER
# A corner can run for minutes with no output, so each is announced before it starts.
each_corner = @set -e; count=$(words $(2)); index=0; for corner in $(2); do index=$$((index + 1)); \
  echo "== corner $$index of $$count at $$(date +%H:%M:%S): signoff sim $(CONFIG) $(1) --corner $$corner"; \
  signoff sim $(CONFIG) $(1) --corner $$corner; done

sim: build
	$(call each_corner,lna_sp,$(CORNERS))

trim: build
	$(call each_corner,trim,$(CORNERS))

testmode: build
	$(call each_corner,testmode,tt)

whole: build
	$(call each_corner,whole,$(CORNERS))

line: build
	$(call each_corner,line,$(CORNERS))

startup: build
	$(call each_corner,startup,$(CORNERS))

mount: build
	$(call each_corner,mount,$(CORNERS))

stability: build
	$(call each_corner,mount_stability,$(CORNERS))

# Not run in CI: no row reads these.
.PHONY: ratings large_signal
ratings: build
	$(call each_corner,ratings,$(CORNERS))

# One run of the single-tone deck a power, side by side on seven cores, and the
# two tones beside them on the eighth, so that no run takes more than about four
# minutes; then the compression point, IIP3 and the rating from the runs.
large_signal: build
	@set -e; rm -rf build/large_signal; powers=$$($(PYTHON) -m ganmatch.large_signal powers); \
	  for corner in $$($(PYTHON) -m ganmatch.large_signal corners); do \
	  echo "== corner $$corner at $$(date +%H:%M:%S): large_signal at $$powers dBm, and large_signal_tones"; \
	  signoff sim $(CONFIG) large_signal_tones --corner $$corner --samples 0 -j 1 --out build/large_signal/$$corner/tones & tones=$$!; \
	  signoff sim $(CONFIG) large_signal --corner $$corner --samples 0 -j 7 --at power=$$powers --out build/large_signal/$$corner/steps; \
	  wait $$tones; done
	$(PYTHON) -m ganmatch.large_signal build/large_signal

# One bench at every corner, five at a time, each in its own folder with its log.
# A failed corner is said and the others go on, so their records are kept.
every_corner = printf '%s\n' $(corners_all) | xargs -P 5 -I{} sh -c \
  'signoff sim $(CONFIG) $(1) --corner {} --samples 0 $(2) --out $(3)/{} >$(3)/{}.log 2>&1 || echo "$(1) failed at {}"'

# MODEL SWEEPS
# Not run in CI: the model bench at each corner, then the model over frequency, power,
# code and temperature. The records in doc/sweeps are kept, failed sweeps too.
.PHONY: sweeps
sweeps: build
	rm -rf build/sweeps && mkdir -p build/sweeps
	$(call every_corner,model,,build/sweeps)
	$(PYTHON) -m ganmatch.sweeps build/sweeps doc/sweeps

# DATASHEET
# Not run in CI. The schematic columns come from lna_sp on the schematic at each
# corner; the tables and plots read a whole signoff run in build/signoff/ganmatch,
# which RUN_NAME names, and the records of make sweeps.
.PHONY: schematic_rf datasheet
schematic_rf: build
	rm -rf build/schematic && mkdir -p build/schematic
	$(call every_corner,lna_sp,--schematic,build/schematic)

datasheet:
	$(if $(RUN_NAME),,$(error RUN_NAME is missing: make datasheet RUN_NAME="release run of signoff run signoff/ganmatch.toml"))
	test -f build/signoff/ganmatch/report.json || { echo "no whole run in build/signoff/ganmatch"; exit 1; }
	$(PYTHON) -m ganmatch.table build/signoff/ganmatch --view extracted --schematic build/schematic --run-name "$(RUN_NAME)" doc/electrical.rst
	$(PYTHON) -m ganmatch.curves build/signoff/ganmatch doc/sweeps doc/curves

# CROSSINGS
# Not run in CI: the shortest bench of each block at every crossing, four at a time.
.PHONY: crossings
crossings: build
	$(PYTHON) crossings/run.py

# SCHEMATIC CASES
# A case patch, or a planted fault's, is applied to a copy of the sources under
# build/cases, and one bench runs there at one corner on the schematic.
CASE_PATCH = $(if $(CASE),$(or $(firstword $(wildcard tests/cases/$(CASE).patch tests/faults/$(CASE).patch)),$(error no tests/cases/$(CASE).patch or tests/faults/$(CASE).patch)))
case: build
	$(if $(CASE),,$(error CASE is missing: make case CASE=emitter_bus_matched BENCH=trim CORNER=slow_hot))
	$(if $(BENCH),,$(error BENCH is missing: make case CASE=emitter_bus_matched BENCH=trim CORNER=slow_hot))
	$(if $(filter 1,$(words $(CORNERS))),,$(error CORNER must name one corner))
	rm -rf build/cases/$(CASE) && mkdir -p build/cases/$(CASE)/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/cases/$(CASE)
	cp build/ctrl.vvp build/cases/$(CASE)/build/
	mkdir -p build/cases/$(CASE)/build/model && cp build/model/ganmatch.osdi build/cases/$(CASE)/build/model/
	cd build/cases/$(CASE) && patch -p1 -s < $(CASE_PATCH) && \
	  signoff sim $(CONFIG) $(BENCH) --corner $(CORNERS) --samples 0 --schematic

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; start=$$(date +%s); signoff run $$config; \
	  echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

test: build pytest signoff

clean:
	rm -rf build
