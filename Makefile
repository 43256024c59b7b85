# ouro-shunt: netlists, benches and sign-off

CELLS := ota1 ota2 tgate dacdrv strongarm ladder clkgen outbuf bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
NOISE := build/noise/logic_noise.spice
CONFIG := signoff/modulator.toml
LONG := signoff/long.toml
PYTHON ?= python3
TYP := build/signoff/modulator.sim.modulator/spec/modulator/tt

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists typ test pytest signoff clean

all: netlists $(NOISE)

netlists: $(NETLISTS)

# xschem wants a settings folder in HOME, and an in-memory undo when several start at once
build/xschem/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sch cells/*.sym) cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

$(NOISE): scripts/logic_noise.py
	$(PYTHON) scripts/logic_noise.py $@ --seed 1

# whole modulator at typical, 256 clocks each at 0, +0.8 FS and -0.8 FS (hours of CPU)
typ: all
	signoff sim $(LONG) modulator --corner tt
	@grep -h -E '^(codes|sinc2 mean)' $(TYP)/post.log
	@grep -h -E '^(y1_peak_mv|y2_peak_mv|avdd_mw) ' $(TYP)/run.log

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
