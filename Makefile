CELLS := sr_bias sr_lo_balun sr_lo_driver sr_quad sr_if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout extract picture test signoff results pytest buffer crossings skew30 clean \
	return_loss p1db linearity lo_gates plots en_cycle power_down_split wake_leg_open lo_driver_pairs

all: netlists signoff results

netlists: $(NETLISTS)

# xschem writes an empty HOME's ~/.xschem itself, but several at once can race for it
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@

# DRAWN CELLS
# every cell with a script in layout/ is drawn, and has its own configuration signoff/CELL.toml
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/sr_*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@for cell in $(LAYOUTS); do \
		echo "== magic layout/$$cell.tcl"; \
		$(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
		test -s build/layout/$$cell.mag || { echo "no build/layout/$$cell.mag" >&2; exit 1; }; \
	done

# Magic's netlist, with each device's fingers joined for the whole circuit's runs
extract: netlists layout
	@for cell in $(LAYOUTS); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) -m spruce.merge_fingers build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# from the GDS that signoff extract writes
picture: extract
	@for cell in $(LAYOUTS); do \
		$(PYTHON_EXE) layout/picture.py build/extracted/$$cell.gds doc/$$cell.png || exit 1; \
	done

# the configurations run side by side, since their build folders differ, and each log is printed when all
# have ended
signoff: netlists layout extract
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# the specification table of the last run, as signoff wrote it
results:
	@cat build/signoff/spruce_ring/spec/table.md

# the IF buffer alone at every corner, for its own intercept beside the chain's
buffer: netlists
	signoff sim signoff/spruce_ring.toml buffer_two_tone --corner tt,ss_cold,ss_hot,ff_hot

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
CROSSINGS_CONFIG := signoff/crossings/spruce_ring_crossings.toml
CROSSINGS := ff_cold_high,ff_cold_high_low_vdd,ss_cold_low,ff_hot_low_vdd,ss_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,split_a_high,split_lo_high
CROSSINGS_OUT := build/crossings
JOBS ?= 8
SKEW_CORNER ?= ss_cold
CROSS_SIM = signoff sim $(CROSSINGS_CONFIG) -j $(JOBS)

# a bench that misses a row still leaves its runs, so every step runs and the table shows the miss
crossings: netlists extract
	@mkdir -p $(CROSSINGS_OUT)
	-$(CROSS_SIM) two_tone --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/two_tone
	-$(CROSS_SIM) lo_path --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/lo_path
	-$(CROSS_SIM) function --corner $(CROSSINGS) --at f_rf=902.5e6 --out $(CROSSINGS_OUT)/function
	-$(CROSS_SIM) startup --corner $(CROSSINGS) --at ramp=10n,10u --out $(CROSSINGS_OUT)/startup
	-$(CROSS_SIM) buffer_two_tone --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/buffer_two_tone
	-$(CROSS_SIM) lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=-3 --out $(CROSSINGS_OUT)/lo_minus_3dbm
	-$(CROSS_SIM) lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=3 --out $(CROSSINGS_OUT)/lo_plus_3dbm
	-$(CROSS_SIM) two_tone_dcs --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/two_tone_dcs
	-$(CROSS_SIM) function_dcs --corner $(CROSSINGS) --at f_rf=1747.5e6 --out $(CROSSINGS_OUT)/function_dcs
	-$(CROSS_SIM) lo_path_dcs --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/lo_path_dcs
	-$(CROSS_SIM) power_down wake_up --corner $(CROSSINGS) --out $(CROSSINGS_OUT)/modes
	$(PYTHON) -m spruce.crossings $(CROSSINGS_OUT) --bench two_tone --bench lo_path --bench function --bench startup \
		--bench buffer_two_tone --bench lo_path=lo_minus_3dbm --bench two_tone=lo_minus_3dbm \
		--bench lo_path=lo_plus_3dbm --bench two_tone=lo_plus_3dbm --bench two_tone_dcs --bench function_dcs \
		--bench lo_path_dcs --bench power_down=modes --bench wake_up=modes > $(CROSSINGS_OUT)/tables.md
	@echo "tables in $(CROSSINGS_OUT)/tables.md"

# the 30-sample skew run at the corner or crossing with the largest worst sample of eight
skew30: netlists extract
	$(CROSS_SIM) lo_path --corner $(SKEW_CORNER) --samples 30 --out $(CROSSINGS_OUT)/skew30

# DCS1800 BAND EDGES, OUTSIDE CI
DCS_LO_EDGES := 1540e6,1577.5e6,1615e6

.PHONY: function_dcs_edges return_loss_dcs

# the fixture stays centred at 1747.5 MHz while the tone moves to the band's edges
function_dcs_edges: netlists extract
	$(SIM) function_dcs --at f_rf=1710e6,1785e6 --corner $(RECEIVER_CORNERS) --out $(RECEIVER_OUT)/function_dcs

return_loss_dcs: netlists extract
	$(SIM) return_loss_dcs --corner $(RECEIVER_CORNERS) --at f_lo=$(DCS_LO_EDGES) --out $(RECEIVER_OUT)/return_loss_dcs
	$(PYTHON) -m spruce.return_loss --table $(RECEIVER_OUT)/return_loss_dcs/spec/return_loss_dcs

# RECEIVER FIGURES, OUTSIDE CI
RECEIVER_OUT := build/receiver
RECEIVER_CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold
P1DB_LEVELS := -20,-10,-5,-2,0,2,4,6,8,10
SIM = signoff sim signoff/spruce_ring.toml -j 2

return_loss: netlists extract
	$(SIM) return_loss --corner $(RECEIVER_CORNERS) --out $(RECEIVER_OUT)/return_loss
	$(PYTHON) -m spruce.return_loss --table $(RECEIVER_OUT)/return_loss/spec/return_loss

# the function row can miss its limit at the top of the list, so signoff's verdict is ignored there and
# spruce.p1db fails instead when a level did not run
p1db: netlists extract
	-$(SIM) function --corner $(RECEIVER_CORNERS) --at f_rf=902.5e6 --at rf_dbm=$(P1DB_LEVELS) --out $(RECEIVER_OUT)/p1db
	$(PYTHON) -m spruce.p1db $(RECEIVER_OUT)/p1db/spec/function --corner $(RECEIVER_CORNERS) --levels=$(P1DB_LEVELS)

# run to 130 ns, so that the plot reads a settled window; the rows printed here still use 30 to 80 ns, where
# the -20 dBm runs miss the intercept rows, so signoff's verdict is ignored and doc/plots.py fails instead
# when a level did not run
linearity: netlists extract
	-$(SIM) two_tone --corner tt,ss_cold --at rf_dbm=-20,-15,-10 --at t_stop=130e-9 --out $(RECEIVER_OUT)/linearity

# --samples 0 leaves out the mismatch rows, and the supply row still runs lo_path without mismatch
lo_gates: netlists extract
	$(SIM) lo_path --corner tt,ss_cold --samples 0 --out $(RECEIVER_OUT)/lo_path

# POWER-DOWN, OUTSIDE CI
MODES_OUT := build/modes
MODES_SIM = signoff sim signoff/spruce_ring.toml -j 5

# en low, high, low, high: the second wake-up against the first
en_cycle: netlists extract
	$(MODES_SIM) en_cycle --corner $(RECEIVER_CORNERS) --out $(MODES_OUT)/en_cycle

# the power-down current where en crosses between supplies 0.36 V apart
power_down_split: netlists extract
	$(CROSS_SIM) power_down --corner split_a_high,split_lo_high --out $(MODES_OUT)/power_down_split

# the wake-up with the start-up leg open, in a patched copy; a bias that never wakes misses the row, so
# signoff's verdict is ignored and the figures are read from the run folder
LEG_OPEN := build/leg_open
wake_leg_open:
	rm -rf $(LEG_OPEN) && mkdir -p $(LEG_OPEN)
	git ls-files | tar -cf - -T - | tar -xf - -C $(LEG_OPEN)
	cd $(LEG_OPEN) && patch -p1 -s < tests/faults/start_leg_open.patch && $(MAKE) -s netlists layout extract
	-cd $(LEG_OPEN) && $(MODES_SIM) wake_up --corner $(RECEIVER_CORNERS) --out ../modes/wake_leg_open

# from the runs above and a whole signoff run (or signoff sim of function at every corner)
plots:
	$(PYTHON) doc/plots.py

pytest:
	$(PYTHON) -m pytest -q tests

test: netlists pytest signoff results

clean:
	rm -rf build

# complementary nets of the drawn driver, from its extraction
lo_driver_pairs: extract
	$(PYTHON) -m spruce.net_caps build/extracted/sr_lo_driver.spice --pair chain_p1,chain_n1 --pair chain_p2,chain_n2 --pair lo_dp,lo_dn --pair slice_p,slice_n --pair limit_p,limit_n --within 3
