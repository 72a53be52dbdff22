# caequad build, trim and sign-off

CELLS := caequad_bias caequad_inbuf caequad_ppf caequad_lobuf caequad_pd caequad_tia
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK ?= ihp-sg13g2

.PHONY: all netlists run test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# netlist one cell at a time; xschem comments out the top .subckt, so restore it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice
	@tail -n 1 $@ | grep -qx '.ends' || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

run: netlists
	signoff sim signoff/caequad.toml chain --corner typical

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: netlists unit signoff

clean:
	rm -rf build
