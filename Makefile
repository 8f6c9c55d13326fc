PYTHON ?= python3
CORNER ?= tt
export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all loop model test pytest signoff logic synth plots bench closing modulator clean \
	dco frontend modulator-offset modulator-supply modulator-recovery modulator-leak noise \
	model-batch model-report model-plots plant loop-fault band-change loop-dither \
	gds extract layout-plot frontend-slope loop-check crossings flow flow-figures \
	loop-spread loop-open loop-repeat deadband

all: synth extract

loop:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench loop

model:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench model

bench:
	$(PYTHON) -m illorc.spice benches/$(B).sp --corner $(CORNER) --kit sky130_fd_sc_hd__buf_2 --kit sky130_fd_sc_hd__inv_1

gds: build/gds/frontend.gds

build/gds/frontend.gds: layout/frontend.py
	$(PYTHON) layout/frontend.py build/gds/frontend.gds

extract: gds
	signoff extract signoff/frontend.toml frontend

layout-plot: gds
	$(PYTHON) layout/plot.py build/gds/frontend.gds doc/img/layout_frontend.png

frontend-slope: extract
	$(PYTHON) -m illorc.frontend_slope --corner $(CORNER) --netlist build/extracted/frontend.spice

logic:
	bash tests/logic/run_logic_bench.sh

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/*.sv; synth -top illorc_logic; check -assert; stat" > /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: all pytest signoff

# the plots of a CI run, from the outputs that signoff run left in RUN
plots: RUN ?= build/signoff/illorc
plots: gds
	$(PYTHON) plots/tuning.py $(RUN)
	$(PYTHON) plots/lock.py $(RUN)
	$(PYTHON) plots/noise.py $(RUN)
	$(PYTHON) plots/model_cold_start.py $(RUN) doc/img/model_tt.png
	$(PYTHON) plots/spread.py $(RUN)
	$(PYTHON) layout/plot.py build/gds/frontend.gds doc/img/layout_frontend.png

clean:
	rm -rf build

closing:
	ILLORC_CORNER=tt $(PYTHON) -m illorc.closing

modulator:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench modulator

# oscillator: DAC linearity and dither, drift and range at every corner, DAC at five samples
dco:
	for c in tt slow fast; do \
	  $(PYTHON) -m illorc.dco dac --corner $$c && $(PYTHON) -m illorc.dco dither --corner $$c && \
	  $(PYTHON) -m illorc.dco drift --corner $$c && $(PYTHON) -m illorc.dco ring --corner $$c || exit 1; \
	done
	for s in 1 2 3 4 5; do $(PYTHON) -m illorc.dco dac --corner tt --seed $$s || exit 1; done

frontend:
	$(PYTHON) -m illorc.spice benches/frontend.sp --corner $(CORNER) --kit sky130_fd_sc_hd__buf_2

modulator-offset:
	$(PYTHON) -m illorc.modulator offset --corner $(CORNER)

modulator-supply:
	$(PYTHON) -m illorc.modulator supply --corner $(CORNER)

modulator-recovery:
	$(PYTHON) -m illorc.modulator recovery --corner $(CORNER)

modulator-leak:
	$(PYTHON) -m illorc.modulator leak --corner $(CORNER)

noise:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.noise

# plant files of the logic bench, from block simulations at each corner
plant:
	for c in tt slow fast; do $(PYTHON) -m illorc.fits --write-plant $$c || exit 1; done

model-batch:
	$(PYTHON) -m illorc.model batch tests/cases/plant_tt.json illorc/batch_poly.json

model-report:
	$(PYTHON) -m illorc.model report tests/cases/plant_$(CORNER).json

model-plots:
	$(PYTHON) plots/model_cold_start.py tests/cases/plant_$(CORNER).json doc/img/model_$(CORNER).png

# runs kept out of CI: the crossings and the loop's own checks

# the routed flow from an empty work home, then its figures (bench flow)
flow flow-figures:
	bash flow/run.sh
	$(PYTHON) -m illorc.flow_report build/flow

crossings: extract
	$(PYTHON) -m illorc.crossings

loop-check:
	for c in tt slow fast; do $(PYTHON) -m illorc.loop check --corner $$c || exit 1; done

loop-open:
	for c in tt slow fast; do $(PYTHON) -m illorc.loop open --corner $$c || exit 1; done

loop-spread:
	$(PYTHON) -m illorc.loop spread --corner $(CORNER)

# the last updates of a settling run and the open-loop run at half of bench loop's step
# limit, beside the same runs at its own limit, a corner at a time (outside CI)
loop-repeat:
	for c in tt slow fast; do $(PYTHON) -m illorc.loop_repeat --corner $$c || exit 1; done

# the open-loop count over drive frequency at the converged step limit, a corner at a time
# with DEADBAND_JOBS points at once (outside CI)
DEADBAND_CORNERS ?= tt slow fast
DEADBAND_JOBS ?= 1
deadband:
	for c in $(DEADBAND_CORNERS); do $(PYTHON) -m illorc.loop_deadband --corner $$c --jobs $(DEADBAND_JOBS) || exit 1; done

loop-fault:
	$(PYTHON) -m illorc.loop planted tests/faults/demod_delay.patch --corner tt

band-change:
	$(PYTHON) -m illorc.loop band-change --corner $(CORNER)

loop-dither:
	$(PYTHON) -m illorc.loop no-dither --corner $(CORNER)
	$(PYTHON) -m illorc.loop mid-step --corner $(CORNER)
