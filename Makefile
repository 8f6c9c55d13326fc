PYTHON ?= python3
CORNER ?= tt
export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all loop model test pytest signoff logic synth plots bench closing modulator clean

all: logic synth

loop:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench loop

model:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench model

bench:
	$(PYTHON) -m illorc.spice benches/$(B).sp --corner $(CORNER) --kit sky130_fd_sc_hd__buf_2 --kit sky130_fd_sc_hd__inv_1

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

plots:
	$(PYTHON) plots/tuning.py
	$(PYTHON) plots/lock.py

clean:
	rm -rf build

closing:
	ILLORC_CORNER=tt $(PYTHON) -m illorc.closing

modulator:
	ILLORC_CORNER=$(CORNER) $(PYTHON) -m illorc.bench modulator
