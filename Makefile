PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
RUN ?= the last whole signoff run of this tree

.PHONY: all ctrl core gmid size stimuli test signoff check datasheet response clean

all: ctrl core

# LOGIC
ctrl: build/ctrl/ctrl.sp

build/ctrl/ctrl.sp: rtl/ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_driver_map.v scripts/ctrl_netlist.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/ctrl.json $@

# LAYOUT
core: build/gds/node_mid_core.gds

build/gds/node_mid_core.gds: tools/layout_core.py
	$(PYTHON) tools/layout_core.py --out $@

# SIZING
gmid:
	$(PYTHON) tools/gmid.py build/gmid

size: gmid
	$(PYTHON) tools/size.py build/gmid

# STIMULI
# the generated sources are committed; this target rewrites them
stimuli:
	$(PYTHON) tools/stimulus.py benches/include

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl core
	$(SIGNOFF) run signoff/truswap.toml

check: test signoff

# the datasheet's table, from the last whole sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/truswap/spec/values.csv --out doc/datasheet.md --notes doc/datasheet_notes.md --run "$(RUN)"

# RESPONSE AT ONE CORNER
response: ctrl
	$(SIGNOFF) sim signoff/truswap.toml passband --corner $(CORNER) --samples 0
	$(SIGNOFF) sim signoff/truswap.toml stopband --corner $(CORNER) --samples 0
	$(PYTHON) tools/plot_response.py --corner $(CORNER) --out build/response_$(CORNER).png

clean:
	rm -rf build
