# caequad build, trim and sign-off

CELLS := caequad_bias caequad_inbuf caequad_ppf caequad_lobuf caequad_pd caequad_tia
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK ?= ihp-sg13g2

.PHONY: all deps netlists layout model run crossed input-level evm plots test unit signoff clean

all: netlists layout model

netlists: $(NETLISTS)

# netlist one cell at a time; xschem comments out the top .subckt, so restore it
build/xschem/%.spice: xschem/%.sch | deps
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^$$/d' $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice
	@tail -n 1 $@ | grep -qx '.ends' || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

# the PPF netlist carries its trim unit
build/xschem/caequad_ppf.spice: xschem/caequad_ppf_unit.sch xschem/caequad_ppf_unit.sym

# PPF core layout: Magic places the kit's PCells and draws the wiring
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/caequad_ppf.gds

build/layout/caequad_ppf.gds: layout/caequad_ppf.tcl layout/devices.py | deps
	@rm -f $@ && mkdir -p $(@D)
	@echo "magic: drawing the PPF core (log in $(@D)/magic.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/caequad_ppf.tcl $(@D) < /dev/null > $(@D)/magic.log 2>&1 || \
		{ tail -n 20 $(@D)/magic.log; echo "Magic failed on the PPF core"; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# behavioural model, compiled for ngspice's pre_osdi
model: build/model/caequad.osdi

build/model/caequad.osdi: model/caequad.va | deps
	@mkdir -p $(@D)
	openvaf $< -o $@

# check the tools and install the Python packages the project imports
deps:
	@missing=""; for tool in ngspice xschem magic openvaf signoff stdbuf tail; do \
		command -v $$tool >/dev/null || missing="$$missing $$tool"; \
	done; \
	test -z "$$missing" || { echo "missing tools:$$missing (see the README, section Using it)"; exit 1; }
	@$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} -c "import klayout.db" || \
		{ echo "$$PYTHON_EXE has no klayout module"; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy pytest matplotlib

# chain at typical, following its log, because signoff shows a command's output only at the end
RUN_OUT := build/run
CHAIN_LOG := $(RUN_OUT)/spec/chain/typical/command.log

run: all
	@rm -rf $(RUN_OUT) $(RUN_OUT).summary
	@echo "chain at typical: trim by the tester procedure, then 28 to 38 GHz (log in $(CHAIN_LOG))"
	@signoff sim signoff/caequad.toml chain --corner typical -j 1 --out $(RUN_OUT) > $(RUN_OUT).summary 2>&1 & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(CHAIN_LOG) 2>/dev/null; \
	wait $$sim; status=$$?; \
	cat $(RUN_OUT).summary; \
	exit $$status

# crossed corners of benches/crossed.toml with the short benches, outside CI
JOBS ?= 2
CROSSINGS := slow_cold_high_vdd,fast_hot_low_vdd,slow_devices_fast_rc_cold,slow_devices_fast_rc_hot,fast_devices_slow_rc_cold,fast_devices_slow_rc_hot

crossed: all
	signoff sim benches/crossed.toml trim noise tia tia_step lobuf_match --corner $(CROSSINGS) -j $(JOBS) --out build/crossed

# LO input level at the fast and slow ends, outside CI
LO_DBM ?= -3,0,3,6

input-level: all
	signoff sim benches/crossed.toml input_level --corner fast_hot,slow_cold --at lo_dbm=$(LO_DBM) -j $(JOBS) --out build/input_level

# datasheet plots from a finished run of signoff/caequad.toml
RUN ?= build/signoff/caequad
plots: deps model
	$(PYTHON) -m caequad.plots $(RUN)/spec/values.csv --out doc $(if $(LABEL),--label "$(LABEL)")

# image-limited EVM over the band from the model fits of a sign-off run; too long for CI
MODEL_FITS ?= build/signoff/caequad/spec/model/*/model_fit.json
MC_LOGS ?= build/signoff/caequad/spec/mc/*/command.log

evm: deps model
	$(PYTHON) -m caequad.evm --fits '$(MODEL_FITS)' --mc '$(MC_LOGS)'

unit: deps model
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout model
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: deps netlists model unit signoff

clean:
	rm -rf build
