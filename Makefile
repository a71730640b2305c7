# Pennant-APC build and test targets.
#   make run    the main job: the whole loop at typical, monitor current at codes 7, 0 and 15
#   make test   the README's test command: Python tests, then `signoff run` on every configuration in signoff/
PY ?= python3
CONFIGS := $(filter-out signoff/dev_%.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid cells cosim pytest signoff test run logic flow clean

all: cells cosim

gmid:
	$(PY) -m apc.gmid --out build/gmid

# generated netlists (committed with their generator)
cells:
	$(PY) apc/gen_sense_dac.py cells/sense_dac.sp

# the controller compiled for ngspice's d_cosim (Icarus)
cosim:
	sh rtl/build_cosim.sh

pytest:
	$(PY) -m pytest -q tests

signoff: cosim
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

run: cosim
	signoff sim signoff/apc.toml loop --corner tt

logic:
	sh benches/logic/run.sh

flow:
	sh flow/run.sh

clean:
	rm -rf build
