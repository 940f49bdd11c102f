SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS ?= us_fill_dh us_isolo_x1 us_lsdn_x1 us_lsup_x1 us_lsupen_x1
SET ?= central

PYTHON := .venv/bin/python

.PHONY: .venv test gds lef check-template extract characterise liberty verilog datasheets rowtest library toggle-compare signoff update-views clean

# PYTHON ENVIRONMENT
# pyenv shims are skipped, because they follow pyenv's own version choice.
# Each candidate runs with an empty environment, so one that needs HOME is refused.
# Bytecode is compiled at install, because PYTHONDONTWRITEBYTECODE may be set and
# every process would then compile gdsfactory, sax and jax again (about 18 s).
.venv: .venv/.installed

.venv/.installed: pyproject.toml
	@if ! [ -x $(PYTHON) ] || ! $(PYTHON) -c '' 2>/dev/null; then \
	    base=""; \
	    for candidate in $$(ls -d /root/.pyenv/versions/3.12.*/bin/python 2>/dev/null | sort -rV) $$(command -v python3.12 || true); do \
	        case "$$candidate" in */shims/*) continue ;; esac; \
	        if env -i "$$candidate" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null; then \
	            base=$$candidate; \
	            break; \
	        fi; \
	    done; \
	    if [ -z "$$base" ]; then \
	        echo "make .venv: no Python 3.12 with venv and ensurepip found in /root/.pyenv/versions/3.12.*/bin or as python3.12 on PATH (pyenv shims are not used)" >&2; \
	        exit 1; \
	    fi; \
	    echo "creating .venv with $$base"; \
	    rm -rf .venv; \
	    "$$base" -m venv .venv || { rm -rf .venv; exit 1; }; \
	fi
	rm -f $@
	$(PYTHON) -m pip install --quiet uv
	.venv/bin/uv pip install --python $(PYTHON) --compile-bytecode -e .
	.venv/bin/uv pip install --python $(PYTHON) --compile-bytecode --no-deps ihp-gdsfactory==2.0.1
	touch $@

# UNIT TESTS
test: .venv
	$(PYTHON) -m pytest -q -rxX tests

# VIEWS
# The stamp keeps a second make from drawing every cell again when no source changed.
GDS_STAMP := build/gds/.built
GDS_SOURCES := template/double_height.toml $(wildcard usableshift/*.py usableshift/cells/*.py)

$(GDS_STAMP): .venv/.installed $(GDS_SOURCES)
	$(PYTHON) -m usableshift.generate --out build/gds --cells $(CELLS)
	touch $@

gds: $(GDS_STAMP)

lef: $(GDS_STAMP)
	$(PYTHON) -m usableshift.lef_build --gds build/gds --out build/lef --cells $(CELLS)

check-template: $(GDS_STAMP)
	$(PYTHON) -m usableshift.check_template --gds build/gds --cells $(CELLS)

# PORT DOMAINS
ROWTEST_NETLIST ?= build/rowtest_central/6_final_power.v
KIT_LEF = $(ORFS_FLOW)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef

.PHONY: check-port-domain
check-port-domain:
	$(PYTHON) -m usableshift.port_domain --netlist $(ROWTEST_NETLIST) --domains block/rowtest_central/domains.toml \
	    --kit-lef $(KIT_LEF)

extract: $(GDS_STAMP)
	signoff extract signoff/$(SET).toml

characterise: extract lef
	$(PYTHON) -m usableshift.characterise --config signoff/$(SET).toml --netlists build/extracted \
	    --lef build/lef --out build/characterise --cells $(CELLS)

liberty: characterise
	$(PYTHON) -m usableshift.liberty --characterised build/characterise --set $(SET) \
	    --out build/lib --cells $(CELLS)

verilog: liberty
	$(PYTHON) -m usableshift.verilog_models --lib build/lib/usableshift_$(SET)_typ_1p20V_3p30V_25C.lib \
	    --out build/verilog

datasheets:
	@echo "make $@: this stage is not built yet and is listed in signoff/pending" >&2
	@exit 1

# ROUTED BLOCK
# ORFS runs in its own folder, so the paths handed to it are absolute. The run folder
# is cleared first, because ORFS does not see changes to the hooks or the config.
# The core count is NUM_CORES, else the -j of this make, else nproc.
ORFS_FLOW ?= /opt/orfs/flow
ROWTEST_RUN := build/rowtest_central
ROWTEST_RESULTS := $(ROWTEST_RUN)/results/ihp-sg13g2/rowtest_central/base
ROWTEST_VIEWS := $(foreach cell,$(CELLS),build/lef/$(cell).lef build/gds/$(cell).gds) \
    $(foreach corner,typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C,build/lib/usableshift_central_$(corner).lib)
MAKE_JOBS := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
NUM_CORES ?= $(or $(MAKE_JOBS),$(shell nproc))

rowtest:
	@for view in $(ROWTEST_VIEWS); do \
	    [ -f $$view ] || { echo "make rowtest: $$view is missing, so run make library first" >&2; exit 1; }; \
	done
	rm -rf $(ROWTEST_RUN)
	mkdir -p $(ROWTEST_RUN)
	$(MAKE) -C $(ORFS_FLOW) DESIGN_CONFIG=$(CURDIR)/block/rowtest_central/config.mk \
	    WORK_HOME=$(CURDIR)/$(ROWTEST_RUN) NUM_CORES=$(NUM_CORES) finish
	cp $(foreach suffix,odb gds v sdc spef,$(ROWTEST_RESULTS)/6_final.$(suffix)) $(ROWTEST_RUN)/
	openroad -exit -no_init -log $(ROWTEST_RUN)/power_netlist.log block/rowtest_central/power_netlist.tcl

library: gds lef check-template liberty verilog

# SECOND METHOD
# The toggle rate of us_lsup_x1 at tt from a KLayout-PEX extraction and by hand, beside the bench's
toggle-compare: library
	signoff extract signoff/$(SET).toml sg13g2_buf_1
	$(PYTHON) -m usableshift.benches.toggle_compare

# SIGN-OFF
signoff:
	signoff run signoff/$(SET).toml

# DEVELOPER STEPS
update-views: lef verilog
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

clean:
	rm -rf build
