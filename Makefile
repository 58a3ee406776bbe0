# kunpass: the project's commands. `make sim CORNER=tt` runs the main job,
# `make test` is what CI runs. Each installs what it needs first.

SHELL      := /bin/bash
CONFIG     := signoff/kunpass.toml
PYTHON     ?= python3
CORNER     ?= tt
TEMP       ?=
VDD        ?=
CORNERS    := tt ss ff
JOBS       ?= $(shell nproc)

.PHONY: all deps check-args sim corners test layout extract layout-png model tune datasheet clean

all: test

# Python packages the benches' scripts and the tests import.
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, skrf" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice not found (the chip machine has it on PATH)"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff not found: the project's sign-off tool is needed"; exit 1; }

# A bad argument stops here, before any simulation.
check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2;; esac
	@if [ -n "$(TEMP)" ]; then $(PYTHON) -c "import sys; t=float(sys.argv[1]); sys.exit(0 if -40 <= t <= 85 else 1)" "$(TEMP)" 2>/dev/null \
	  || { echo "error: TEMP=$(TEMP) is outside the specification's -40 to 85 C"; exit 2; }; fi
	@if [ -n "$(VDD)" ]; then $(PYTHON) -c "import sys; v=float(sys.argv[1]); sys.exit(0 if 1.08 <= v <= 1.32 else 1)" "$(VDD)" 2>/dev/null \
	  || { echo "error: VDD=$(VDD) is outside the specification's 1.08 to 1.32 V"; exit 2; }; fi

# S-parameters at every code as a table, then the per-code figures and P1dB.
sim: check-args deps extract
	@$(PYTHON) tools/sim.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

# Every row at every corner.
corners: deps extract
	signoff run $(CONFIG) -j $(JOBS)

# The drawn cells' own configurations run beside the filter's (design review E1): they are
# short, so they take two jobs each and the filter's the rest; each one's output is printed
# whole when all have ended, the filter's last, and any that failed fails the target.
CELL_CONFIGS := signoff/kp_core.toml signoff/kp_buf.toml
CELL_JOBS    := 2

test: deps extract
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@mkdir -p build/test; pids=(); \
	for c in $(CELL_CONFIGS) $(CONFIG); do \
	  j=$(CELL_JOBS); [ $$c = $(CONFIG) ] && j=$(JOBS); \
	  echo "signoff run $$c -j $$j (started $$(date -u +%H:%M:%S))"; \
	  signoff run $$c -j $$j > build/test/$$(basename $$c .toml).log 2>&1 & pids+=($$!); \
	done; \
	rc=0; for p in $${pids[@]}; do wait $$p || rc=1; done; \
	echo "make test: all configurations ended $$(date -u +%H:%M:%S)"; \
	for c in $(CELL_CONFIGS) $(CONFIG); do \
	  echo "==== signoff run $$c ===="; cat build/test/$$(basename $$c .toml).log; \
	done; \
	echo "==== tools/opcheck.py: no operating point from ngspice's transient fallback (design review T9) ===="; \
	$(PYTHON) tools/opcheck.py $(foreach c,$(CELL_CONFIGS) $(CONFIG),build/signoff/$(basename $(notdir $(c)))) || rc=1; \
	exit $$rc

# The drawn core: one klayout.db script, IHP PCells placed one at a time.
KLAYOUT_PATH_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE       ?= python3

# A klayout.db script with the kit's PCells. The kit's PCell library writes its preprocessed
# modules to a fixed name in the temporary folder and removes them; two scripts at once
# (signoff's faults run in parallel) collide there, so each run gets a folder of its own.
klayout = tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_PATH_KIT) TMPDIR=$$tmp $(PYTHON_EXE) $(1); \
	  rc=$$?; rm -rf "$$tmp"; exit $$rc

# The drawn core and the drawn output buffer (layout/kp_buf.py).
layout:
	@mkdir -p build/layout
	$(call klayout,layout/kp_core.py build/layout/kp_core.gds)
	$(call klayout,layout/kp_buf.py build/layout/kp_buf.gds)

# The core's extraction that the filter's benches simulate: Magic's netlist with the sink
# array's parallel fingers merged (tools/core_netlist.py says why). The buffer's likewise:
# Magic's netlist (what signoff/kp_buf.toml judges) and, for simulations of the whole filter,
# its bottom-sink fingers and row-end dummies merged (2787 instances to 96; an AC point 0.5 s
# against 11 s, gain within 0.005 dB).
extract: layout
	signoff extract signoff/kp_core.toml kp_core
	$(PYTHON) tools/core_netlist.py build/extracted/kp_core.spice build/extracted/kp_core_sim.spice
	signoff extract signoff/kp_buf.toml kp_buf
	$(PYTHON) tools/core_netlist.py --keep sp,sn build/extracted/kp_buf.spice build/extracted/kp_buf_sim.spice

# The drawn blocks' pictures for the docs (committed: docs/kp_core_layout.png, docs/kp_buf_layout.png).
layout-png: layout
	$(call klayout,layout/kp_core_png.py build/layout/kp_core.gds docs/kp_core_layout.png kp_core)
	$(call klayout,layout/kp_core_png.py build/layout/kp_buf.gds docs/kp_buf_layout.png kp_buf)

# The model against the transistors at one corner: the model bench through signoff sim
# (block simulations of the extracted core's cells and of the buffer, the whole filter's AC),
# each block simulation printed as it ends, then its table per code and where its Touchstone
# files are (tools/model.py).
model: check-args deps extract
	@$(PYTHON) tools/model.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

# The tune mode at one corner: one search of the whole filter in transistors with the loop
# (rtl/kp_tune.sv) in ngspice's d_cosim, a pilot of -20 dBm at 5.80 GHz (at tt also no pilot and
# the pilots off -20 dBm, -23, -21, -19 and -17 dBm, side by side: KP_TUNE_PILOTS=all, which CI
# does not set); it prints the code chosen, the pins' voltage gain at it and at the code below,
# |Sdd21| there, the ratio the chain was shown, and the time from start to done (tools/tune.py,
# benches/tune.py). About 30 min, on six cores at tt.
tune: check-args deps extract
	@command -v iverilog >/dev/null || { echo "error: iverilog not found (Icarus Verilog runs the loop in d_cosim)"; exit 1; }
	@$(PYTHON) tools/tune.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

# The datasheet (docs/datasheet.md) and its plots (docs/plots/) from a finished sign-off run
# and a schematic run of the same tree; NAME is the run's name and date, as the datasheet
# cites it. It stops, writing nothing, if a file or figure it needs is missing.
#   make datasheet [NAME="R7, 2026-12-23"] [RUN=build/signoff/kunpass] [SCHEMATIC=build/schem]
#                  [SCHEMATIC_NAME="..."] [CORE=build/signoff/kp_core] [BUF=build/signoff/kp_buf]
#                  (the drawn cells' own runs, quoted under Layout)
# Where RUN holds no finished run it runs the spec rows first (signoff run --only spec, about
# 20 min on 8 cores), and where SCHEMATIC holds none the schematic run (about 20 min):
#   signoff sim signoff/kunpass.toml sp kick p1db power noise code_step \
#     blk_res blk_gm blk_dac blk_mirror blk_buf --schematic --out build/schem
# The schematic run exits non-zero when a row misses on the schematic (the ladders are centred
# for the extracted core); its table is then still whole, and the generator checks it.
RUN        ?= build/signoff/kunpass
SCHEMATIC  ?= build/schem
NAME       ?= spec rows run by make datasheet, $(shell date -u +%Y-%m-%d)
SCHEMATIC_NAME ?=
CORE       ?=
BUF        ?=
SIGNOFF    ?= signoff

datasheet: deps extract
	@if [ ! -f $(RUN)/report.json ]; then \
	  echo "make datasheet: no finished sign-off run in $(RUN): running the spec rows (about 20 min on 8 cores)"; \
	  $(SIGNOFF) run $(CONFIG) --only spec -j $(JOBS) --out $(RUN) || exit 1; fi
	@if [ ! -f $(SCHEMATIC)/spec/values.csv ]; then \
	  echo "make datasheet: no schematic run in $(SCHEMATIC): running it (about 20 min on 8 cores)"; \
	  $(SIGNOFF) sim $(CONFIG) sp kick p1db power noise code_step blk_res blk_gm blk_dac blk_mirror blk_buf \
	    --schematic -j $(JOBS) --out $(SCHEMATIC); \
	  [ -f $(SCHEMATIC)/spec/values.csv ] || { echo "make datasheet: the schematic run wrote no table"; exit 1; }; fi
	$(PYTHON) tools/datasheet.py --run $(RUN) --schematic $(SCHEMATIC) --name "$(NAME)" \
	  $(if $(SCHEMATIC_NAME),--schematic-name "$(SCHEMATIC_NAME)") $(if $(CORE),--core $(CORE)) $(if $(BUF),--buf $(BUF))

clean:
	rm -rf build

# ---- tune mode: the loop's logic (architecture, "Beyond the specification", part 2) ----------
# `make logic`: the Icarus bench of rtl/kp_tune.sv (benches/tune_logic.py, a few seconds) and its
# figures. `make flow`: OpenROAD flow scripts on rtl/kp_tune.sv, ihp-sg13g2, slow and fast corners
# (benches/flow.py, about 2 min on 2 cores; work folder build/flow) and its figures. Neither
# installs anything: each stops here if a tool it runs is not on PATH.
.PHONY: logic flow flow-png

need_tools = for t in $(1); do command -v $$t >/dev/null || { echo "error: $$t not found on PATH (the chip machine has it)"; exit 1; }; done

logic:
	@$(call need_tools,$(PYTHON) iverilog vvp)
	$(PYTHON) benches/tune_logic.py

flow:
	@$(call need_tools,$(PYTHON) make yosys openroad klayout)
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "error: FLOW_HOME does not name OpenROAD flow scripts' flow folder"; exit 1; }
	$(PYTHON) benches/flow.py --work build/flow --jobs 2

# The routed loop's picture for the docs (committed: docs/kp_tune_layout.png), from make flow's GDS.
flow-png: flow
	$(call klayout,layout/kp_core_png.py build/flow/orfs/results/ihp-sg13g2/kp_tune/base/6_final.gds docs/kp_tune_layout.png kp_tune 600)
