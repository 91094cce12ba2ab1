# -----------------------------------------------------------------------------
# Makefile : Posqua block benches, loop, model and sign-off
# -----------------------------------------------------------------------------
CORNER ?= tt
PYTHON ?= python3
RUN    := $(PYTHON) benches/spice.py
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/posqua.toml
# the drawn qvco's merged extraction, which every signoff sim of the qvco reads
EXTRACTED := build/layout/qvco.spice
LAYOUT_SOURCES := spice/qvco.sp layout/qvco.py layout/fingers.py

.PHONY: help bias pfd cp lpf qvco modes div2 div16 buf pump blocks behavioural \
        cap16 wake ckd-mismatch model pump-crossings tuning xtemp xtemp-from-27 quadrature spur pump-dac loop plots logic logic-cases noise drift pushing \
        qvco-alone gds layout plot-layout wiring bw-split test signoff ci clean

help:
	@echo "block benches:  make bias pfd cp lpf qvco modes div2 div16 buf [CORNER=tt|ss_hot|ff_cold|ss_cold|ff_hot]"
	@echo "wake:           make wake [CORNER=...] (first FB edge after a wake, eight REF phases)"
	@echo "loop:           make behavioural model tuning xtemp pump-dac loop"
	@echo "pump:           make pump-crossings [JOBS=4] (settled phase error at the twelve crossings and tt)"
	@echo "qvco studies:   make drift (tt, -40/27/125 C, split by element)  make pushing [CORNER=...]"
	@echo "qvco alone:     make qvco-alone [CORNER=tt|ss_hot|ff_cold] (start time, signoff/qvco.toml)"
	@echo "layout:         make layout (build/layout/qvco.gds, its extraction build/layout/qvco.spice)"
	@echo "                make gds (the GDS alone)  make plot-layout (doc/plots/qvco_layout.png)"
	@echo "                make wiring (doc/qvco_wiring.md: the wiring's resistance and current density)"
	@echo "checks:         make test signoff ci"

# block benches, one corner each
bias:
	$(RUN) benches/bias_tb.sp $(CORNER) bias
pfd:
	$(RUN) benches/pfd_tb.sp $(CORNER) pfd cp lpf
cp:
	$(RUN) benches/cp_tb.sp $(CORNER) cp lpf
lpf:
	$(RUN) benches/lpf_tb.sp $(CORNER) lpf
qvco:
	$(RUN) benches/qvco_tb.sp $(CORNER) qvco coil buf div2
modes:
	$(PYTHON) benches/qvco_modes.py --corner $(CORNER)
div2:
	$(RUN) benches/div2_tb.sp $(CORNER) div2 buf
div16:
	$(RUN) benches/div16_tb.sp $(CORNER) div16 cap16
cap16:
	$(RUN) benches/cap16_tb.sp $(CORNER) div16 cap16
buf:
	$(RUN) benches/buf_tb.sp $(CORNER) buf

# first FB edge after a phase-aligned wake: c2c, div16, cap16, eight REF phases
wake:
	$(PYTHON) benches/wake.py --corner $(CORNER)

# cap16's capture edge against div16's taps, ten mismatch seeds at tt
# (writes tests/cases/ckd_mismatch_tt.txt)
ckd-mismatch:
	$(PYTHON) benches/ckd_mismatch.py --corner tt

pump:
	$(PYTHON) benches/pump.py --corner $(CORNER)

# the pump's settled phase error, -q_offset / (k_pd Icp), at 1.71 and 1.89 V,
# -40 and 125 C with tt, ss and ff transistors and at tt nominal, two lock
# points each (54.7 CPU minutes in its last run; its detector decks alone took
# 98 in the run the datasheet records; not in sign-off,
# its result is recorded in the datasheet). Fails if any point reaches 5 ps.
JOBS ?= 4
pump-crossings:
	@mkdir -p build; status=0; $(PYTHON) benches/pump_crossings.py --jobs $(JOBS) > build/pump_crossings.txt || status=$$?; \
	  cat build/pump_crossings.txt; exit $$status

blocks: bias pfd cp lpf qvco div2 div16 buf

# qvco drift over -40, 27 and 125 C split by element (not in sign-off)
drift:
	$(PYTHON) benches/qvco_drift.py --corner $(CORNER)

# qvco supply pushing on the bias block, corner VDD and 50 mV either side
pushing:
	$(PYTHON) benches/pushing.py --corner $(CORNER)

# loop on behavioural stand-ins, then the loop model
behavioural:
	$(RUN) benches/loop_behavioural.sp $(CORNER) lpf

model: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) model/loop.py build/signoff/posqua.sim.model/spec/model/$(CORNER)/params.txt

# signed-off benches, one corner
quadrature: $(EXTRACTED)
	signoff sim $(CONFIG) quadrature --corner $(CORNER) -j 4 --out build/sim_quadrature/$(CORNER)

spur: $(EXTRACTED)
	signoff sim $(CONFIG) spur --corner $(CORNER) --out build/sim_spur/$(CORNER)

tuning: $(EXTRACTED)
	signoff sim $(CONFIG) tuning --corner $(CORNER) --out build/sim_tuning/$(CORNER)

pump-dac:
	signoff sim $(CONFIG) pump --corner $(CORNER) --out build/sim_pump/$(CORNER)

# the qvco alone with its coils: start from power-down (its own configuration)
qvco-alone: $(EXTRACTED)
	signoff sim signoff/qvco.toml qvco_alone --corner $(CORNER) --out build/qvco_alone/$(CORNER)

# loop trimmed at one temperature extreme and run at the other, both ways (tt)
xtemp: $(EXTRACTED)
	signoff sim $(CONFIG) xtemp --corner tt --out build/sim_xtemp

# how far the temperature may move from a calibration at 27 C with the loop
# still locked (every lock point inside the pump's range), warming in the
# 125 C run and cooling in the -40 C run, tt; a study, not a sign-off row,
# so signoff's verdict on the xtemp rows (whose figures this mode does not
# print) is not its result: each run must print its span, or the target fails.
# The figures go to build/xtemp_from_27/span.txt
xtemp-from-27: $(EXTRACTED)
	-XTEMP_FROM=27 signoff sim $(CONFIG) xtemp --corner tt -j 2 --out build/xtemp_from_27
	@set -e; for t in 125 -40; do \
	  grep -q "^xtemp_span_k = " build/xtemp_from_27/spec/xtemp/tt_temp_$$t/command.log || \
	    { echo "xtemp-from-27: the run toward $$t C printed no span" >&2; exit 1; }; \
	done; \
	grep -h -E "^(calibrated at|at -?[0-9.]+ C:|span grid|no grid step|bands picked)|^(xtemp_|bw_span|pm_span)" \
	  build/xtemp_from_27/spec/xtemp/tt_temp_125/command.log build/xtemp_from_27/spec/xtemp/tt_temp_-40/command.log \
	  > build/xtemp_from_27/span.txt; \
	cat build/xtemp_from_27/span.txt

# tuning curves of the three corners, from make tuning at each
plots:
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning.png $(foreach c,tt ss_hot ff_cold,$(c)=build/sim_tuning/$(c)/spec/tuning/$(c)/tuning_curves.csv)

# the main job: its plot goes to build/plots; doc/plots holds the copies
# that the datasheet names, each from the run it names
loop: $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	mkdir -p build/plots
	cp build/signoff/posqua.sim.loop/spec/loop/$(CORNER)/lock_transient.png build/plots/lock_transient_$(CORNER).png
	@echo "loop: build/plots/lock_transient_$(CORNER).png"

# random-jitter estimate: re-budget and plot the model bench's last tt run
noise:
	$(PYTHON) model/noise.py build/signoff/posqua.sim.model/spec/model/tt/noise/noise_sources.json build/signoff/posqua.sim.model/spec/model/tt/params.txt --plot doc/plots/phase_noise.png

# logic bench around the RNM, and its parameter sets
logic:
	$(PYTHON) tb/logic.py

# copies of the model bench's params.txt at each corner: from a new
# `signoff sim` run, or with FROM=<folder> from the model bench folders of a
# sign-off run already made (FROM/<corner>/params.txt), RUN naming that run
logic-cases: $(EXTRACTED)
	@set -e; for corner in tt ss_hot ff_cold; do \
	  if [ -n "$(FROM)" ]; then \
	    test -n "$(RUN)" || { echo "logic-cases: FROM needs RUN, the run it names" >&2; exit 1; }; \
	    params=$(FROM)/$$corner/params.txt; source="$(RUN), model bench at $$corner"; \
	  else \
	    signoff sim $(CONFIG) model --corner $$corner; \
	    params=build/signoff/posqua.sim.model/spec/model/$$corner/params.txt; \
	    source="signoff sim $(CONFIG) model --corner $$corner"; \
	  fi; \
	  test -s $$params; \
	  { echo "# from $$source: generated by make logic-cases"; \
	    echo "# a copy of the model bench's params.txt at $$corner"; \
	    cat $$params; } > tests/cases/logic_params_$$corner.txt; \
	done

# the bandwidth spread after trim split by cause, from the model bench
# folders of a run (FROM/<corner>/params.txt and command.log)
bw-split:
	@test -n "$(FROM)" || { echo "bw-split: FROM=<folder of the model bench's corner folders>" >&2; exit 1; }
	$(PYTHON) model/bw_split.py $(FROM)/tt $(FROM)/ss_hot $(FROM)/ff_cold

# tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

# the drawn qvco and the netlist that the benches simulate (never committed):
# build/layout/qvco.gds, Magic's extraction, its fingers merged
# (make layout always redraws, as the bank fault's build asks; a bench's
# target redraws only when a source is newer than the netlist)
gds:
	$(KLAYOUT_PYTHON) layout/qvco.py build/layout/qvco.gds

layout: gds
	signoff extract -D merged= --out build/layout/extract signoff/qvco.toml qvco
	$(PYTHON) layout/fingers.py build/extracted/qvco.spice $(EXTRACTED) spice/qvco.sp

$(EXTRACTED): $(LAYOUT_SOURCES)
	$(MAKE) layout

plot-layout:
	$(KLAYOUT_PYTHON) layout/qvco.py build/layout/qvco.gds doc/plots/qvco_layout.png

# the wiring's resistance and current density at 125 C, from the drawn widths
# and the kit's figures (the extraction is capacitance only); committed
wiring:
	$(KLAYOUT_PYTHON) layout/wiring.py doc/qvco_wiring.md

signoff: layout
	bash .ci/signoff_all

ci: test signoff

clean:
	rm -rf build
