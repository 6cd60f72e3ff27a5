# squarewave-driver: build, simulate, test.
#   make            build the PWM logic's d_cosim library (Verilator through ngspice's vlnggen)
#   make model      print the sampled-data loop design (model/loop_design.py --search)
#   make wave       run the channel at typical for a few us (benches/wave.sp) and write doc/wave.png
#   make test       the short tests of the measurement code, then the whole sign-off run
#   make signoff    the whole sign-off run alone

PYTHON ?= python3
SO := build/pwm_cosim.so
RTL := rtl/pwm_cosim.v rtl/pwm_gen.sv

.PHONY: all model wave test unit signoff clean

all: $(SO)

# vlnggen names the library after the first .v file, so the plain-Verilog wrapper comes first.
$(SO): $(RTL)
	rm -rf build/pwm_cosim_obj_dir $(SO)
	mkdir -p build
	cd build && ngspice vlnggen ../rtl/pwm_cosim.v ../rtl/pwm_gen.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $(SO) || (cat build/vlnggen.log; echo "vlnggen made no $(SO)"; exit 1)

model:
	$(PYTHON) model/loop_design.py --search

wave: $(SO)
	signoff sim signoff/classd.toml wave --corner typical --out build/wave
	mkdir -p doc
	$(PYTHON) -m meas.wave build/wave/spec/wave/typical doc/wave.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(SO)
	signoff run signoff/classd.toml

test: $(SO) unit signoff

clean:
	rm -rf build
