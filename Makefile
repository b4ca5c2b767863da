# pommel-drive: build, simulate and sign off.
#   make rtl    the register's Icarus image for d_cosim (build/rtl/pommel_reg.vvp)
#   make sim    the drive bench at tt through signoff, and docs/drive.png from its waveforms
#   make test   the short tests, then `signoff run` on each configuration, then signoff/pending
# Tools: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog 13, Python 3 with
# pytest (and matplotlib for `make sim`), and the machine's `signoff`.

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS    ?= $(shell nproc)

.PHONY: all rtl sim test pytest signoff clean

all: rtl

rtl: build/rtl/pommel_reg.vvp

build/rtl/pommel_reg.vvp: rtl/pommel_reg.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sim: rtl
	signoff sim signoff/pommel.toml drive --corner tt
	$(PYTHON) tools/plot_drive.py build/signoff/pommel.sim.drive/spec/drive/tt/drive.txt docs/drive.png

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done

test: pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
