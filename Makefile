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
required = $(if $($(1)),,$(error $(1) is missing: make size BETA=100 RS=50 F=2.45e9))

.PHONY: all build size sim trim testmode whole startup line test pytest signoff clean

all: build
	signoff sim $(CONFIG) lna_sp whole --corner tt --samples 0

build: build/ctrl.vvp

build/ctrl.vvp: rtl/ganmatch_ctrl.sv rtl/ganmatch_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

size:
	$(call required,BETA)$(call required,RS)$(call required,F)$(PYTHON) -m ganmatch.size --beta "$(BETA)" --rs "$(RS)" --f "$(F)"

sim: build
	$(foreach corner,$(CORNERS),signoff sim $(CONFIG) lna_sp --corner $(corner) &&) true

trim: build
	$(foreach corner,$(CORNERS),signoff sim $(CONFIG) trim --corner $(corner) &&) true

testmode: build
	signoff sim $(CONFIG) testmode --corner tt

whole: build
	$(foreach corner,$(CORNERS),signoff sim $(CONFIG) whole --corner $(corner) &&) true

line: build
	$(foreach corner,$(CORNERS),signoff sim $(CONFIG) line --corner $(corner) &&) true

startup: build
	$(foreach corner,$(CORNERS),signoff sim $(CONFIG) startup --corner $(corner) &&) true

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
