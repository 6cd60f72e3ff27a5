# squarewave-driver: build, simulate, test.
#   make            build the PWM logic's d_cosim library (Verilator through ngspice's vlnggen), draw
#                   the half bridge (layout/half_bridge.tcl), extract it and merge its fingers
#   make model      print the sampled-data loop design (model/loop_design.py --search)
#   make wave       run the channel at typical for a few us (benches/wave.sp) and write doc/wave.png
#   make test       the short tests of the measurement code, then the whole sign-off run
#   make signoff    the whole sign-off run alone
#   make layout-png draw doc/half_bridge_layout.png from the drawn half bridge
#   make plots      the datasheet's model plots (model/plots.py); EFF=RUN_FOLDER adds doc/loss_split.png
#   make compare    the model against a 22 us transistor run at typical (model/compare.py, finding E)
#   make tone       the model against a 270 us transistor run of a 4 kHz tone at typical (model/tone.py)
#   make build/model/Vtb_model   the real-number model's testbench, Verilator (model/*.sv, rtl/*.sv)
#   make build/model/tb_model.vvp the same in Icarus Verilog
#   make model-first-run          the model against the ideal loop, then at plausible typical values

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SO := build/pwm_cosim.so
RTL := rtl/pwm_cosim.v rtl/pwm_gen.sv rtl/overload.sv
LAYOUT := build/layout/half_bridge.gds
FINGERS := build/layout/half_bridge_fingers.spice
MERGED := build/layout/half_bridge_merged.spice

.PHONY: all model wave test unit signoff clean layout-png model-first-run

all: $(SO) $(MERGED) build/model/Vtb_model

# vlnggen names the library after the first .v file, so the plain-Verilog wrapper comes first.
$(SO): $(RTL)
	rm -rf build/pwm_cosim_obj_dir $(SO)
	mkdir -p build
	cd build && ngspice vlnggen ../rtl/pwm_cosim.v ../rtl/pwm_gen.sv ../rtl/overload.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $(SO) || (cat build/vlnggen.log; echo "vlnggen made no $(SO)"; exit 1)

# The half bridge: drawn by Magic from the kit's generators, extracted flat with capacitance (one
# device a finger), then merged to one device per group of parallel fingers.
$(LAYOUT): layout/half_bridge.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/half_bridge.tcl < /dev/null > draw.log 2>&1; \
	  grep -q "HALF_BRIDGE WRITTEN" draw.log || (tail -20 draw.log; exit 1)

$(FINGERS): $(LAYOUT) layout/extract.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1; \
	  grep -q "EXTRACT DONE" extract.log || (tail -20 extract.log; exit 1)

$(MERGED): $(FINGERS) layout/merge.py
	$(PYTHON) layout/merge.py $(FINGERS) $(MERGED)

layout-png: $(LAYOUT)
	$${PYTHON_EXE:-python3} layout/plot.py $(LAYOUT) doc/half_bridge_layout.png

model:
	$(PYTHON) model/loop_design.py --search

# The real-number model: its package first, then its blocks, the testbench and the PWM logic's RTL.
MODEL_SV := model/expm2.sv $(filter-out model/expm2.sv model/tb_logic.sv model/tb_reset.sv model/pwm_check.sv,$(sort $(wildcard model/*.sv)))
RTL_SV := $(sort $(wildcard rtl/*.sv))
VERILATOR_MODEL := --binary -j 2 -O3 --x-assign fast --x-initial fast --no-sched-zero-delay --timescale 1ns/1fs

build/model/Vtb_model: $(MODEL_SV) $(RTL_SV)
	rm -rf build/model/obj
	mkdir -p build/model
	verilator $(VERILATOR_MODEL) --top-module tb_model --Mdir build/model/obj $(MODEL_SV) $(RTL_SV) \
	  -o ../Vtb_model > build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)

build/model/tb_model.vvp: $(MODEL_SV) $(RTL_SV)
	mkdir -p build/model
	iverilog -g2012 -s tb_model -o $@ $(MODEL_SV) $(RTL_SV)

model-first-run: build/model/Vtb_model
	$(PYTHON) model/first_run.py

wave: $(SO) $(MERGED)
	signoff sim signoff/classd.toml wave --corner typical --out build/wave
	mkdir -p doc
	$(PYTHON) -m meas.wave build/wave/spec/wave/typical doc/wave.png

unit: build/model/Vtb_model build/model/tb_model.vvp
	$(PYTHON) -m pytest -q tests

signoff: $(SO) $(MERGED) build/model/Vtb_model
	signoff run signoff/classd.toml
	signoff run signoff/power_stage.toml

test: $(SO) $(MERGED) unit signoff

clean:
	rm -rf build

# The datasheet's model plots (model/plots.py at typical: the block runs, then the model), copied into
# doc/; with EFF=RUN_FOLDER (an eff bench's run folder) also doc/loss_split.png from its figures.
.PHONY: plots
plots: $(MERGED) build/model/Vtb_model
	signoff sim signoff/classd.toml plots --corner typical --out build/plots
	cp build/plots/spec/plots/typical/model_spectrum.png build/plots/spec/plots/typical/model_thdn_level.png doc/
	if [ -n "$(EFF)" ]; then $(PYTHON) model/plots.py --eff $(EFF) --out doc/loss_split.png; fi

# The model against the transistors: code histograms and X1, X2 peaks at idle and +0.5 V (finding E).
.PHONY: compare
compare: $(SO) $(MERGED) build/model/Vtb_model
	signoff sim signoff/classd.toml compare --corner typical --out build/compare

# The model against the transistors on a 4 kHz, -6 dBFS tone: one-period THD+N, code shares, mean step.
.PHONY: tone
tone: $(SO) $(MERGED) build/model/Vtb_model
	signoff sim signoff/classd.toml tone --corner typical --out build/tone
