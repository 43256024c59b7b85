# ouro-shunt: netlists, benches and sign-off

CELLS := ota1 ota2 tgate dacdrv strongarm ladder clkgen outbuf bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
NOISE := build/noise/logic_noise.spice
CONFIG := signoff/modulator.toml
PYTHON ?= python3
SIM := build/signoff/modulator.sim
CORES ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists typ corners mc preroll agree test pytest signoff clean core picture decim flow model datasheet spectrum

all: netlists $(NOISE)

netlists: $(NETLISTS)

# xschem wants a settings folder in HOME, and an in-memory undo when several start at once
build/xschem/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sch cells/*.sym) cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

$(NOISE): scripts/logic_noise.py
	$(PYTHON) scripts/logic_noise.py $@ --seed 1

# whole modulator at tt: zero, +0.8 FS and -0.8 FS side by side, 256 clocks each after the RST preroll
typ: all core
	signoff sim $(CONFIG) modulator -D modulator_corners=tt --corner tt --out $(SIM).typ
	@cat $(SIM).typ/spec/modulator/tt/command.log

# the modulator bench at the four corners, and cmshift at tt over the sign-off's five seeds
corners: all core
	signoff sim $(CONFIG) modulator -D modulator_corners=all -j $$(( ($(CORES) + 2) / 3 )) --out $(SIM).corners
	@cat $(SIM).corners/spec/table.md

mc: all core
	signoff sim $(CONFIG) cmshift -D cmshift_corners=tt --corner tt -j $$(( ($(CORES) + 1) / 2 )) --out $(SIM).mc
	@cat $(SIM).mc/spec/table.md

# the model against the transistors at tt: the -0.8 FS part and the model's run of the same clocks
agree: all core
	signoff sim $(CONFIG) agree -D agree_corners=tt --corner tt --out $(SIM).agree
	@cat $(SIM).agree/spec/agree/tt/command.log

# a run straight from the operating point against one after the RST preroll, at ss_cold and ff_cold
preroll: all core
	signoff sim $(CONFIG) preroll --corner ss_cold,ff_cold -j 2 --out $(SIM).preroll
	@cat $(SIM).preroll/spec/table.md

# drawn first integrator: the GDS and the cell netlists it is matched against
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

core: build/layout/int1.gds build/xschem/ota1.spice build/xschem/tgate.spice

# the layout picture of the datasheet
picture: doc/int1_layout.png

build/layout/int1.gds: layout/int1.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/int1.tcl > magic.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/extblock.py $@

doc/int1_layout.png: build/layout/int1.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd width=900 -rd height=460

# sinc3 decimator: the Icarus bench with its reset test, and the stock OpenROAD flow (build/decim, build/flow)
decim:
	$(PYTHON) scripts/decim.py

flow:
	$(PYTHON) flow/run.py

# the long model spectra: the model bench at the four corners over the sign-off's five seeds, then
# SNDR against level and the supply spur at each, and the worst corner and seed (a failed run is
# listed by signoff and left out of the sweep, so the sweep runs on what finished)
spectrum: all core
	-signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold --samples 5 -j $(CORES) --out $(SIM).spectrum
	$(PYTHON) scripts/spectra.py $(SIM).spectrum/spec/model > $(SIM).spectrum/spectra.txt; \
	    status=$$?; cat $(SIM).spectrum/spectra.txt; exit $$status

# datasheet plots from a model bench's parameters (make model first) and the modulator runs that exist
PARAMETERS ?= build/signoff/model.$(CORNER)/spec/model/$(CORNER)/parameters.json
datasheet:
	$(PYTHON) scripts/datasheet.py --parameters $(PARAMETERS) --label "$(CORNER)" \
		$(foreach c,tt ss_hot ss_cold ff_cold,$(if $(wildcard $(SIM).typ/spec/modulator/$(c)/zero $(SIM).corners/spec/modulator/$(c)/zero),--run $(c) $(firstword $(wildcard $(SIM).typ/spec/modulator/$(c) $(SIM).corners/spec/modulator/$(c))) $(if $(filter tt,$(c)),1.2,$(if $(filter ff_cold,$(c)),1.32,1.08))))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all core
	signoff run $(CONFIG)
	signoff run signoff/int1.toml

test: pytest signoff

clean:
	rm -rf build

# the model bench at one corner: block decks, parameters and figures (make model CORNER=ss_hot AMP=-6 RIPPLE=20m)
CORNER ?= tt
AMP ?= -6
RIPPLE ?= 20m
model: all core
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 -D model_args="--amplitude $(AMP) --ripple $(RIPPLE)" --out build/signoff/model.$(CORNER)
	@cat build/signoff/model.$(CORNER)/spec/model/$(CORNER)/command.log
