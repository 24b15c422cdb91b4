# OPHLO: build, simulate and check. `make check` is the test command that CI runs.
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

MODEL_OSDI := build/model/ophlo_osc.osdi

.PHONY: all sim test check signoff model spurcheck window headroom halfstep pushsplit layout \
	netlists pictures crossings coil tank uncompensated driftsplit datasheet tankrc macrosim clean

all: test

# Every block drawn by Magic from the kit's generators, then the macro placed and strapped from
# their GDS, each extracted (C only) into build/layout/: one script a cell, layout/<cell>.tcl.
# The macro's script also writes its LEF abstract.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK_CELLS := $(filter-out ophlo_macro,$(patsubst layout/%.tcl,%,$(wildcard layout/ophlo_*.tcl)))
LAYOUT_CELLS := $(BLOCK_CELLS) ophlo_macro
layout:
	@mkdir -p build/layout
	@set -e; for c in $(LAYOUT_CELLS); do \
	  echo "== layout $$c"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$c.tcl < /dev/null > $$c.log 2>&1) \
	    || { tail -n 30 build/layout/$$c.log; exit 1; }; \
	done

# The drawn cells' netlists for the whole circuit and the blocks' benches: signoff's extraction
# of each layout with its parallel fingers merged into one kit device with m (tools/fingers.py).
# The bank's and the core's own configurations extract wire resistance too; fingers.py shorts
# those wire resistors, so the whole circuit's netlists stay capacitance-only.
netlists: layout
	@set -e; for c in $(LAYOUT_CELLS); do \
	  signoff extract signoff/$$c.toml $$c > build/layout/$$c.extract.log 2>&1 \
	    || { cat build/layout/$$c.extract.log; exit 1; }; \
	  $(PYTHON) tools/fingers.py build/extracted/$$c.spice build/layout/$$c.ext.spice; \
	done

# Small PNGs of the drawn blocks into doc/, by KLayout's Python module.
PYTHON_EXE ?= python3
pictures: layout
	@set -e; for c in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) tools/layout_png.py build/layout/$$c.gds doc/layout_$$c.png; \
	done

# The oscillator's Verilog-A model, compiled by OpenVAF for the model bench.
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/ophlo_osc.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The whole oscillator from enable at one corner (osc bench): make sim CORNER=ss_cold
# It builds the drawn blocks' netlists that the bench reads first.
sim: netlists
	signoff sim signoff/ophlo.toml osc --corner $(CORNER)

# The project's own tests (measurement code, bench wiring, Tian's probe on a known loop).
test: model
	$(PYTHON) -m pytest -q tests

# Tests, then `signoff run`, whole, on each configuration in signoff/.
check: test signoff

# The blocks' configurations run beside the whole circuit's, each whole, and each one's log is
# printed once all have ended; any that fails fails the target.
BLOCK_CONFIGS := $(filter-out signoff/ophlo.toml,$(SIGNOFF_CONFIGS))
signoff: netlists model build/tank/ophlo_coil.spice
	@mkdir -p build/signoff-logs
	@status=0; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  (signoff run $$c > build/signoff-logs/$$n.log 2>&1; echo $$? > build/signoff-logs/$$n.rc) & \
	done; \
	echo "== signoff run signoff/ophlo.toml"; signoff run signoff/ophlo.toml || status=1; \
	wait; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-logs/$$n.log; \
	  test "$$(cat build/signoff-logs/$$n.rc 2>/dev/null)" = 0 || { echo "signoff run $$c failed"; status=1; }; \
	done; \
	exit $$status

# The regulator's window at VDD 1.14, 1.2 and 1.32 V at every corner, into doc/window.md.
window:
	@set -e; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/ophlo.toml window --corner $$c --at vdd=1.14,1.2,1.32 --out build/window/$$c; \
	done
	$(PYTHON) tools/window_table.py build/window > doc/window.md

# The trim bench with its largest time step halved (D13): compare with a normal run.
halfstep:
	OPHLO_TRIM_STEP=2.5e-12 signoff sim signoff/ophlo.toml trim --corner $(CORNER) --out build/halfstep/$(CORNER)

# The drift split at one corner: the oscillator trimmed at 27 C over -40..85 C, free and with
# each path held at 27 C in turn, outside CI (about 40 min a corner; recorded in doc/notes.md).
driftsplit: netlists
	signoff sim signoff/ophlo.toml driftsplit --corner $(CORNER) --out build/driftsplit/$(CORNER)

# The datasheet, doc/datasheet.md and its curves, from a sign-off run that you name:
# make datasheet RUN="signoff run of commit abc1234" [SIGNOFF_RUN=build/signoff/ophlo]
# It runs the trim bench with its step halved first, outside CI, and takes the curves without
# the temperature compensation from `make uncompensated` when that run is there.
SIGNOFF_RUN ?= build/signoff/ophlo
UNCOMPENSATED = build/datasheet/uncompensated
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet: name the sign-off run, e.g. RUN="signoff run of commit abc1234"'; exit 1; }
	@test -f "$(SIGNOFF_RUN)/spec/table.md" || { echo "make datasheet: no sign-off run in $(SIGNOFF_RUN) (signoff run signoff/ophlo.toml)"; exit 1; }
	$(PYTHON) tools/datasheet.py --record-source build/datasheet/source.txt
	$(MAKE) halfstep CORNER=tt
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --signoff "$(SIGNOFF_RUN)" \
	  --halfstep build/halfstep/tt --runs-source build/datasheet/source.txt \
	  $(if $(wildcard $(UNCOMPENSATED)/spec),--uncompensated $(UNCOMPENSATED) \
	  --uncompensated-source $(UNCOMPENSATED)_source.txt)

# The accuracy bench at every corner on the commit that you check out, recorded with its source
# state: run it on a commit before the temperature compensation joined the macro for the
# datasheet's curves without it (outside CI).
uncompensated: netlists
	$(PYTHON) tools/datasheet.py --record-source $(UNCOMPENSATED)_source.txt
	signoff sim signoff/ophlo.toml accuracy --corner tt,ss_cold,ff_hot -j 3 --out $(UNCOMPENSATED)

# Pushing of each path alone and of all together at one corner, outside CI, into
# doc/pushing_split.md.
PUSHSPLIT_SIM = signoff sim signoff/ophlo.toml pushsplit --corner $(CORNER) -j 1
pushsplit: netlists
	$(PUSHSPLIT_SIM) --out build/pushsplit/$(CORNER)
	$(PYTHON) benches/pushsplit.py --table build/pushsplit/$(CORNER) --corner $(CORNER) \
	  --command "$(PUSHSPLIT_SIM)" --out doc/pushing_split.md

# The tail's and the pair's headroom over one cycle (tt; ss_cold at -40 and 85 C; the process
# crossings sf at 1.14 V and 85 C, fs at 1.32 V and -40 C; schematics), the tank's loss against
# VCT at every corner and the ripple bench at the ss 85 C crossing, outside CI, into
# doc/headroom.md.
headroom: netlists
	signoff sim signoff/ophlo.toml headroom --schematic --corner tt --out build/headroom/tt
	signoff sim signoff/ophlo.toml headroom --schematic --corner ss_cold --at temp=-40,85 -j 2 \
	  --out build/headroom/ss
	signoff sim crossings/corners.toml headroom --schematic --corner sf_85c,fs_m40c -j 2 \
	  --out build/headroom/sf_fs
	signoff sim signoff/ophlo.toml tankloss --corner tt,ss_cold,ff_hot -j 3 --out build/headroom/tankloss
	signoff sim signoff/ophlo.toml ripple --corner ss_cold --at temp=85 --out build/headroom/ripple_ss85
	$(PYTHON) tools/headroom_table.py build/headroom > doc/headroom.md

# The model's spur against a transistor transient of the whole circuit under the same ripple, at
# one corner, outside CI (recorded in doc/notes.md).
spurcheck: netlists model
	signoff sim signoff/ophlo.toml model --corner $(CORNER) --out build/spurcheck/$(CORNER)/model
	signoff sim signoff/ophlo.toml ripple --corner $(CORNER) \
	  $$($(PYTHON) tools/spurcheck.py --at build/spurcheck/$(CORNER) $(CORNER)) \
	  --out build/spurcheck/$(CORNER)/ripple
	$(PYTHON) tools/spurcheck.py build/spurcheck/$(CORNER) $(CORNER)

# The osc bench at every corner and the trim bench at tt with the bank's and the core's wire
# resistance extracted (their own configurations' netlists as make netlists leaves them, fingers
# unmerged), against the same runs on the whole circuit's capacitance-only netlists, outside CI
# (recorded in doc/notes.md).
tankrc: netlists
	@mkdir -p build/tank_c build/tank_rc
	@set -e; for c in ophlo_bank ophlo_core; do \
	  cp build/layout/$$c.ext.spice build/tank_c/$$c.spice; \
	  cp build/extracted/$$c.spice build/tank_rc/$$c.spice; \
	done
	@set -e; for t in c rc; do \
	  signoff sim outside/tank.toml osc --corner tt,ss_cold,ff_hot -j 3 -D tank=$$t --out build/tankrc/$${t}_osc; \
	  signoff sim outside/tank.toml trim --corner tt -D tank=$$t --out build/tankrc/$${t}_trim; \
	done

# The whole circuit on the macro's own extraction at every corner: osc, trim, psrr and ripple,
# outside CI (recorded in doc/notes.md).
macrosim: netlists
	signoff sim outside/macro.toml osc trim psrr ripple --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/macrosim

# Each block's shortest bench at the corners' crossings, outside CI, into doc/crossings.md.
crossings: netlists
	$(PYTHON) tools/crossings.py

# One spiral's inner diameter, fill ratio and inductance by both expressions:
# make coil SHAPE=square DOUT=321 N=3.75 W=16.5 S=1.9
coil:
	$(PYTHON) -m coil "$(SHAPE)" --dout "$(DOUT)" --turns "$(N)" --width "$(W)" --spacing "$(S)"

# The tank's coil as the lumped subcircuit, built into build/tank/ and copied to cells/ (signoff
# compares the two).
TANK_COIL = square --dout 321 --turns 3.75 --width 16.5 --spacing 1.9
build/tank/ophlo_coil.spice: $(wildcard coil/*.py) Makefile
	$(PYTHON) -m coil $(TANK_COIL) --made-by "make tank" --spice $@

tank: build/tank/ophlo_coil.spice
	cp build/tank/ophlo_coil.spice cells/ophlo_coil.spice

clean:
	rm -rf build
