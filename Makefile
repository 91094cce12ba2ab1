# -----------------------------------------------------------------------------
# Makefile : Posqua block benches, loop, model and sign-off
# -----------------------------------------------------------------------------
CORNER ?= tt
PYTHON ?= python3
RUN    := $(PYTHON) benches/spice.py
CONFIG := signoff/posqua.toml

.PHONY: help bias pfd cp lpf qvco modes div2 div16 buf pump blocks behavioural \
        cap16 model tuning quadrature spur loop plots logic logic-cases noise test signoff ci clean

help:
	@echo "block benches:  make bias pfd cp lpf qvco modes div2 div16 buf [CORNER=tt|ss_hot|ff_cold|ss_cold|ff_hot]"
	@echo "loop:           make behavioural model tuning loop"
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
	$(RUN) benches/div16_tb.sp $(CORNER) div16
cap16:
	$(RUN) benches/cap16_tb.sp $(CORNER) div16 cap16
buf:
	$(RUN) benches/buf_tb.sp $(CORNER) buf

pump:
	$(PYTHON) benches/pump.py --corner $(CORNER)

blocks: bias pfd cp lpf qvco div2 div16 buf

# loop on behavioural stand-ins, then the loop model
behavioural:
	$(RUN) benches/loop_behavioural.sp $(CORNER) lpf

model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) model/loop.py build/signoff/posqua.sim.model/spec/model/$(CORNER)/params.txt

# signed-off benches, one corner
quadrature:
	signoff sim $(CONFIG) quadrature --corner $(CORNER) -j 4 --out build/sim_quadrature/$(CORNER)

spur:
	signoff sim $(CONFIG) spur --corner $(CORNER) --out build/sim_spur/$(CORNER)

tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNER) --out build/sim_tuning/$(CORNER)

# tuning curves of the three corners, from make tuning at each
plots:
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning.png $(foreach c,tt ss_hot ff_cold,$(c)=build/sim_tuning/$(c)/spec/tuning/$(c)/tuning_curves.csv)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/posqua.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

# random-jitter estimate: re-budget and plot the model bench's last tt run
noise:
	$(PYTHON) model/noise.py build/signoff/posqua.sim.model/spec/model/tt/noise/noise_sources.json build/signoff/posqua.sim.model/spec/model/tt/params.txt --plot doc/plots/phase_noise.png

# logic bench around the RNM, and its parameter sets
logic:
	$(PYTHON) tb/logic.py

# copies of the model bench's params.txt at each corner
logic-cases:
	@set -e; for corner in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  params=build/signoff/posqua.sim.model/spec/model/$$corner/params.txt; \
	  test -s $$params; \
	  { echo "# copied by make logic-cases from the model bench's params.txt at $$corner"; \
	    cat $$params; } > tests/cases/logic_params_$$corner.txt; \
	done

# tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff:
	bash .ci/signoff_all

ci: test signoff

clean:
	rm -rf build
