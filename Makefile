# phalanx-rx: the two commands of the README, and their parts.
#   make lane   the main job: the typical-corner transistor lane (bits counted, eye, energy, eye plot)
#   make test   the tests: pytest, then the whole sign-off runs (what CI runs)
PYTHON  := .venv/bin/python
SIGNOFF := signoff
CORNER  ?= tt

.PHONY: all venv lane model logic bench layout flow test pytest pending signoff signoff-vga signoff-rx clean
all: lane

venv: .venv/.done
.venv/.done: requirements.txt
	python3.11 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# The typical-corner lane through signoff (one bench, one corner); the eye plot is copied to doc/.
# signoff sim exits non-zero while any row of the bench is unmet or not built (model_eye_error is pending),
# so its log is kept and the job's own check is the eye plot, which the bench writes only after every figure.
lane: venv layout
	@mkdir -p build; rm -f build/signoff/rx.sim.lane/spec/lane/$(CORNER)/eye_$(CORNER).png
	$(SIGNOFF) sim signoff/rx.toml lane --corner $(CORNER) | tee build/lane_$(CORNER).log
	cp build/signoff/rx.sim.lane/spec/lane/$(CORNER)/eye_$(CORNER).png doc/eye_$(CORNER).png
	@echo "lane $(CORNER): figures above; rows not met or not built stand in signoff/pending"

# The lane at the slow corner's crossings (ss, 1.71 V, R and C high, at 27 and -20 C; architecture, "Devices and
# corners"), outside CI for its cost (about 15 CPU minutes each): each builds its model at the crossing, trains
# through the RTL and counts 127 bits; benches/crossings.py prints each lane's figures and fails unless each
# carries its bits with no error. make crossings CROSS_TEMPS=27 runs one.
CROSS_TEMPS ?= 27,-20
CROSS_OUT   ?= build/signoff/rx.crossings
.PHONY: crossings
crossings: venv layout
	@mkdir -p build
	-$(SIGNOFF) sim signoff/rx.toml lane --corner slow --at temp=$(CROSS_TEMPS) -j 2 --out $(CROSS_OUT) \
	    > build/crossings.log 2>&1
	@tail -40 build/crossings.log
	$(PYTHON) benches/crossings.py $(CROSS_OUT) $(CROSS_TEMPS)

# Each block's shortest bench once at the four crossings that the specification's ranges allow beyond the locked
# corners (issue "Crossed corners"): ss, 1.71 V, -20 C, R and C high; ff, 1.71 V, 100 C, R and C low; and the passives
# against the transistors at 1.8 V, 27 C (signoff/crossed.toml: ss with R and C low, ff with R and C high). A bench
# also runs the `at` points of its rows at a passive corner. Outside CI for its cost (about 75 CPU minutes); each
# crossing's log is build/crossed_NAME.log, and the rows it misses are printed at the end (signoff sim's own lines).
CROSSED_BENCHES ?= term frontend vga slicer thr pi clkbuf clkdiv demux dr5 idle_wake
CROSSED_OUT     ?= build/signoff/rx.crossed
.PHONY: crossed
crossed: venv layout
	@mkdir -p build
	-$(SIGNOFF) sim signoff/rx.toml $(CROSSED_BENCHES) --corner slow --at temp=-20 --samples 0 -j 2 \
	    --out $(CROSSED_OUT)/ss_cold > build/crossed_ss_cold.log 2>&1 & \
	$(SIGNOFF) sim signoff/rx.toml $(CROSSED_BENCHES) --corner fast --at temp=100 --at vdd=1.71 --samples 0 -j 2 \
	    --out $(CROSSED_OUT)/ff_hot > build/crossed_ff_hot.log 2>&1 & \
	$(SIGNOFF) sim signoff/crossed.toml $(CROSSED_BENCHES) --corner ss_rclo --samples 0 -j 2 \
	    --out $(CROSSED_OUT)/ss_rclo > build/crossed_ss_rclo.log 2>&1 & \
	$(SIGNOFF) sim signoff/crossed.toml $(CROSSED_BENCHES) --corner ff_rchi --samples 0 -j 2 \
	    --out $(CROSSED_OUT)/ff_rchi > build/crossed_ff_rchi.log 2>&1 & wait
	@ok=1; for c in ss_cold ff_hot ss_rclo ff_rchi; do echo "== $$c"; grep -E '^row .*missed|rror' build/crossed_$$c.log; \
	    grep -q '^Not a sign-off' build/crossed_$$c.log || { echo "crossed: $$c did not finish"; ok=0; }; done; \
	    test $$ok = 1

model: venv layout
	$(SIGNOFF) sim signoff/rx.toml model --corner $(CORNER)

# The logic bench (rtl/ in Icarus through cocotb, around the model built at tt); its training-trace plot is
# drawn into doc/ from that run's trace.
logic: venv layout
	@mkdir -p build; rm -f build/signoff/rx.sim.logic/spec/logic/tt/training_trace.npz
	$(SIGNOFF) sim signoff/rx.toml logic --corner tt | tee build/logic_tt.log
	MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) tb/plot_training.py \
	    build/signoff/rx.sim.logic/spec/logic/tt/training_trace.npz doc/training_trace.png

# One block bench at one corner while designing: make bench B=vga
bench: venv layout
	$(SIGNOFF) sim signoff/rx.toml $(B) --corner $(CORNER)

# The drawn VGA: layout/vga.tcl places and wires the kit's device generators in Magic and writes
# build/layout/vga.gds (Magic's log beside it). signoff/vga.toml checks it: make layout, then
# signoff run signoff/vga.toml
layout:
	@mkdir -p build/layout; rm -f build/layout/vga.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vga.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep 'vga: bounding box' build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)
	@test -s build/layout/vga.gds

# The logic's OpenROAD flow: flow/run.sh takes rx_logic through the stock flow on sky130hd into build/flow, and
# flow/bench.py (bench flow) prints its figures: setup and hold slack over the slow and fast corners, DRC and
# routing violations, cells and area
flow:
	python3 flow/bench.py

pytest: venv
	MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) -m pytest -q tests

# The sign-off runs, one a configuration in signoff/: the drawn VGA alone (DRC, LVS, its own row) and the lane with
# every block (the VGA as extracted). Each run's last line is its verdict. The pending list is printed first.
signoff: signoff-vga signoff-rx
signoff-vga signoff-rx: venv layout
	$(SIGNOFF) run signoff/$(@:signoff-%=%).toml

pending:
	@echo "== signoff/pending (unmet or not built) =="; cat signoff/pending

# pytest and the VGA's run go beside the lane's run (its benches keep the machine's cores busy for most of the run,
# the others take a few minutes); each job's output is printed whole when it ends, the lane's run last.
test: pending
	$(MAKE) --no-print-directory -j3 --output-sync=target pytest signoff-vga signoff-rx

clean:
	rm -rf build

# The datasheet, doc/datasheet.md, from a run folder (default: the whole sign-off run's) and the run's name:
#   make datasheet RUN=build/signoff/rx RUN_NAME='signoff run signoff/rx.toml on a clean clone of COMMIT (.ci/run)'
# RUN_NAME reaches the script through the environment, so the shell runs nothing written in it (backquotes).
.PHONY: datasheet
datasheet: venv
	$(PYTHON) doc/make_datasheet.py $(or $(RUN),build/signoff/rx) --out doc/datasheet.md \
	    --run "$${RUN_NAME:-the run in $(or $(RUN),build/signoff/rx)}"

# Jitter tolerance at tt over 1 to 100 MHz (model/jtol.py), from one build of the model by bench model (its run
# folder JTOL_OUT), or from a saved one: make jtol JTOL_MODEL=path/model.npz JTOL_RUN="the run that saved it".
# Writes doc/jtol.md and doc/jtol.png.
JTOL_OUT ?= build/signoff/jtol
JTOL_RUN ?= $(or $(JTOL_MODEL),signoff sim signoff/rx.toml model --corner tt -j 1 --out $(JTOL_OUT))
.PHONY: jtol
jtol: venv $(if $(JTOL_MODEL),,layout)
	@mkdir -p build/jtol
	@if [ -z "$(JTOL_MODEL)" ]; then \
	    rm -f $(JTOL_OUT)/spec/model/tt/model.npz; \
	    $(SIGNOFF) sim signoff/rx.toml model --corner tt -j 1 --out $(JTOL_OUT) | tee build/jtol/model_tt.log; fi
	$(PYTHON) -m model.jtol $(or $(JTOL_MODEL),$(JTOL_OUT)/spec/model/tt/model.npz) --run "$(JTOL_RUN)" \
	    --npz build/jtol/jtol_tt.npz --md doc/jtol.md
	MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) model/plot_jtol.py build/jtol/jtol_tt.npz doc/jtol.png
