# thresh-capture build

PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/thresh.toml
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RTL ?= block/rtl/capture16.v
BLOCK_SIM := build/block-sim
SEED ?= 1

# Import the package from this checkout, so that a copy with a planted fault runs its own code
export PYTHONPATH := $(CURDIR)

# Print how long a stage took
stage = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv gds lef extract lib verilog block update-views test block-sim signoff check clean

all: gds lef extract lib verilog block

venv: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest docutils
	touch $@

gds: venv
	@$(call stage,gds,$(PYTHON) -m thresh.cells --out build/gds)

lef: gds
	@$(call stage,lef,$(PYTHON) -m thresh.views.lef --gds build/gds --out build/lef)

extract: gds
	@$(call stage,extract,signoff extract $(CONFIG))

# Characterise every cell at the specification's corners that name a Liberty file
lib: extract
	@$(call stage,characterisation,$(PYTHON) -m thresh.characterize --netlists build/extracted --out build/lib --log build/lib/characterize.log)
	@$(PYTHON) -m thresh.characterize.benchmark build/lib/characterize.log --out build/lib/benchmark.rst

# Write the Verilog models from the committed typical Liberty
verilog: venv
	@$(call stage,verilog,$(PYTHON) -m thresh.views.verilog --lib lib/tc_sg13g2_typ_1p20V_25C.lib --out build/verilog)

# Place and route capture16 with the library's Liberty from lib/
block: gds lef
	@$(call stage,block,PYTHON=$(PYTHON) FLOW_HOME=$(FLOW_HOME) block/flow.sh)

# Copy rebuilt views over the committed ones; the Verilog follows the copied Liberty
update-views: lef
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	@$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v verilog/

test: venv
	@$(call stage,unit tests,$(PYTHON) -m pytest -q)

# Run the capture block's testbench
block-sim: $(BLOCK_RTL) block/tb/capture16_tb.v
	@mkdir -p $(BLOCK_SIM)
	@$(call stage,block-sim,iverilog -g2012 -Wall -s capture16_tb -o $(BLOCK_SIM)/capture16_tb.vvp block/tb/capture16_tb.v $(BLOCK_RTL) verilog/*.v && vvp -n -l $(BLOCK_SIM)/capture16_tb.log $(BLOCK_SIM)/capture16_tb.vvp +seed=$(SEED))

signoff:
	@$(call stage,signoff,signoff run $(CONFIG))

check: all
	@$(MAKE) --no-print-directory block-sim
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
