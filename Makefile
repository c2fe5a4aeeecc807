CELLS := sr_bias sr_lo_balun sr_lo_driver sr_quad sr_if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout picture test signoff results pytest buffer clean

all: netlists signoff results

netlists: $(NETLISTS)

# xschem writes an empty HOME's ~/.xschem itself, but several at once can race for it
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sr_quad.tcl </dev/null
	@test -s build/layout/sr_quad.mag

# from the GDS that signoff extract writes
picture:
	signoff extract signoff/sr_quad.toml
	$(PYTHON_EXE) layout/picture.py build/extracted/sr_quad.gds doc/sr_quad.png

signoff: netlists layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the specification table of the last run, as signoff wrote it
results:
	@cat build/signoff/spruce_ring/spec/table.md

# the IF buffer alone at every corner, for its own intercept beside the chain's
buffer: netlists
	signoff sim signoff/spruce_ring.toml buffer_two_tone --corner tt,ss_cold,ss_hot,ff_hot

pytest:
	$(PYTHON) -m pytest -q tests

test: netlists pytest signoff results

clean:
	rm -rf build
