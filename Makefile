PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
RUN ?= the last whole signoff run of this tree
RUN_FOLDER ?= build/signoff/truswap

.PHONY: all ctrl core gmid size stimuli ratio held swap stress test signoff check datasheet response crossings noise hold-series slow-cold-run slow-cold-record unit-trade clean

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

# the element-ratio, modulator gain and swap-gate residue decks are written from the cells' device lines
ratio:
	$(PYTHON) tools/ratio_benches.py
	$(PYTHON) tools/swap_gates.py

# the held-sample gain deck too, with node 1's dummy width from the top level
held:
	$(PYTHON) tools/held_gain.py

# the swap-proof bench's two filter copies are written from the cells too
swap:
	$(PYTHON) tools/swap_proof.py write

# the node stress bench is the node hold deck with the sequencer on a low rail
stress:
	$(PYTHON) tools/node_stress.py write

# UNIT TRADE
# one unit NMOS's current sigma, gm/ID and speed for candidate geometries and currents,
# outside CI; the table is committed with the run that made it
TRADE_RUN ?= signoff sim of the unit trade deck on this tree
# through the environment, as RUN below, so backquotes in it stay text
export TRADE_RUN

unit-trade:
	$(PYTHON) tools/unit_trade.py write build/unit_trade
	$(SIGNOFF) sim build/unit_trade/unit_trade.toml unit_trade --corner tt,slow_cold,fast_hot --samples 2 -j 2 --out build/unit_trade/run
	$(PYTHON) tools/unit_trade.py table build/unit_trade/run --out doc/unit_trade.md --run "$$TRADE_RUN"

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl core
	$(SIGNOFF) run signoff/truswap.toml

check: test signoff

# DATASHEET
# from one whole sign-off run's folder; RUN names that run, with its commit and command
# RUN reaches the recipe through the environment, so backquotes in it stay text
export RUN

datasheet: core
	$(PYTHON) -c "import numpy, matplotlib, gdstk" 2>/dev/null || $(PYTHON) -m pip install numpy matplotlib gdstk
	$(PYTHON) tools/datasheet.py $(RUN_FOLDER) --run "$$RUN" --out doc/datasheet.md --notes doc/datasheet_notes.md --noise doc/noise_estimate.csv --plots doc

# NOISE ESTIMATE
# .noise on the filter frozen in one phase, outside CI; the record is committed and the datasheet quotes it
NOISE_CORNERS ?= tt,slow_cold,fast_hot

noise: core
	$(SIGNOFF) sim benches/noise/noise.toml noise --corner $(NOISE_CORNERS) -j 2 --out build/noise
	$(PYTHON) tools/noise_record.py build/noise --corners $(NOISE_CORNERS) --out doc/noise_estimate.csv --command "signoff sim benches/noise/noise.toml noise --corner $(NOISE_CORNERS)"

# RESPONSE AT ONE CORNER
# both decks side by side, then the plot; the plot needs numpy and matplotlib
response:
	$(PYTHON) -c "import numpy, matplotlib, gdstk" 2>/dev/null || $(PYTHON) -m pip install numpy matplotlib gdstk
	$(MAKE) ctrl core
	$(SIGNOFF) sim signoff/truswap.toml passband stopband --corner $(CORNER) --samples 0 -j 2 --out build/response
	$(PYTHON) tools/plot_response.py --corner $(CORNER) --out build/response_$(CORNER).png

# CROSSINGS OF THE RANGES
# each block's shortest bench once, outside CI; the table goes into doc/crossings.md by hand with its run
CROSSING_BENCHES ?= memory ctrl_edges trough ratio_node_end ratio_node_mid ratio_input_modulator ratio_output_modulator
CROSSING_CORNERS ?= slow_hot,fast_cold,fast_hot_low,slow_cold_high

crossings: ctrl core
	$(SIGNOFF) sim benches/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings -j 2
	$(SIGNOFF) sim benches/crossings/core.toml core_loop --corner $(CROSSING_CORNERS) --out build/crossings_core -j 2
	cat build/crossings/spec/table.md build/crossings_core/spec/table.md

# HELD-SAMPLE TOLERANCE SERIES
# the node hold bench at three solver tolerances, outside CI; the table goes into the design notes by hand with its run
HOLD_SERIES_CORNERS ?= tt,slow_cold,fast_hot

hold-series: ctrl core
	$(PYTHON) tools/hold_series.py run --corners $(HOLD_SERIES_CORNERS) --signoff $(SIGNOFF)

# FUNCTION AT SLOW_COLD WITH MISMATCH
# the main bench without mismatch and with fixed-seed samples, outside CI; the record is committed
# A sample that fails its rows still gets its line, so the run's exit status is not checked here.
SLOW_COLD_SAMPLES ?= 5
SLOW_COLD_OUT ?= build/slow_cold
SLOW_COLD_COMMAND ?= `signoff sim signoff/truswap.toml main --corner slow_cold --samples $(SLOW_COLD_SAMPLES) -j 2` on commit $(shell git rev-parse --short HEAD)
# through the environment, as RUN above
export SLOW_COLD_COMMAND

slow-cold-run: ctrl core
	-$(SIGNOFF) sim signoff/truswap.toml main --corner slow_cold --samples $(SLOW_COLD_SAMPLES) -j 2 --out $(SLOW_COLD_OUT)
	$(MAKE) slow-cold-record

slow-cold-record:
	$(PYTHON) tools/slow_cold_record.py $(SLOW_COLD_OUT) --command "$$SLOW_COLD_COMMAND" --out doc/slow_cold_record.md

clean:
	rm -rf build
