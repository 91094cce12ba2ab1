# -----------------------------------------------------------------------------
# Makefile : Posqua block benches, loop, model and sign-off
# -----------------------------------------------------------------------------
CORNER ?= tt
PYTHON ?= python3
RUN    := $(PYTHON) benches/spice.py
CONFIG := signoff/posqua.toml

.PHONY: help bias pfd cp lpf qvco modes div2 div16 buf blocks behavioural \
        model tuning loop plots test signoff ci clean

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
buf:
	$(RUN) benches/buf_tb.sp $(CORNER) buf

blocks: bias pfd cp lpf qvco div2 div16 buf

# loop on behavioural stand-ins, then the loop model
behavioural:
	$(RUN) benches/loop_behavioural.sp $(CORNER) lpf

model:
	$(PYTHON) model/loop.py tests/cases/bands_tt.csv

# signed-off benches, one corner
tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNER)
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/posqua.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

# tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff:
	bash .ci/signoff_all

ci: test signoff

clean:
	rm -rf build
