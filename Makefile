# GEMSA: build what the benches need, and run the checks.
#   make          the sequencer for d_cosim (build/gemsa_seq_cosim.so) and the benches' vector files
#   make test     pytest on the project's own code, then the sign-off run of the whole circuit
#   make gmid     regenerate the gm/ID tables in circuit/gmid/ from the kit (committed; not part of `make`)
#   make plot     draw docs/update_tt.png from the update bench at tt (committed)
#   make probe    time a 10 us run of gemsa_top at typical (the simulated-time cost the benches are budgeted on)
# Run from the project's root. Every target fails loudly on a missing tool or kit.

PYTHON ?= python3
JOBS   ?= $(shell nproc)
STIM   := build/stim/function.vec build/stim/msb.vec build/stim/settle.vec build/stim/wake.vec \
          build/stim/offset.vec build/stim/supply.vec build/stim/droop.vec

.PHONY: all test pytest signoff gmid probe plot clean check-kit

all: check-kit seq-cosim $(STIM)

include rtl/seq.mk

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "make: ERROR: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" || \
	  { echo "make: ERROR: no IHP SG13G2 ngspice models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

$(STIM) &: benches/dacmeas.py
	$(PYTHON) benches/dacmeas.py stim build/stim

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gemsa.toml -j $(JOBS)

gmid: check-kit
	$(PYTHON) tools/gmid.py

probe: all
	@start=$$(date +%s.%N); signoff sim signoff/gemsa.toml probe --corner tt; \
	  end=$$(date +%s.%N); echo "probe: $$(echo "($$end - $$start) / 10" | bc -l | cut -c1-6) s of wall time per simulated us (10 us, tt, with the tool's start-up)"

plot: all
	signoff sim signoff/gemsa.toml update --corner tt --out build/plot
	$(PYTHON) tools/plot_update.py build/plot/spec/update/tt/wave.dat docs/update_tt.png

clean:
	rm -rf build spec
