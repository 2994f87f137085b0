# GEMSA build and checks, run from the project's root

PYTHON ?= python3
# One simulation a core
JOBS   ?= $(shell nproc)
STIM   := build/stim/function.vec build/stim/msb.vec build/stim/settle.vec build/stim/wake.vec \
          build/stim/offset.vec build/stim/supply.vec build/stim/droop.vec \
          build/stim/pdpulse.vec

.PHONY: all test pytest signoff signoff-blocks signoff-macro gmid probe plot crossings mismatch pdpulse tapron residue halved model-corners \
        buffer-schematic clean check-kit

all: check-kit seq-cosim $(STIM) layout

include rtl/seq.mk
include layout/layout.mk

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "make: ERROR: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" || \
	  { echo "make: ERROR: no IHP SG13G2 ngspice models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

$(STIM) &: benches/dacmeas.py
	$(PYTHON) benches/dacmeas.py stim build/stim

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-off at eight simulations at once: the whole circuit's configuration takes six, the six blocks' take the
# other two, one after another, so that both groups end at about the same time; -Otarget prints each group's output
# whole as it ends. Every configuration runs, and a failure in any fails the target.
MACRO_JOBS ?= 6
BLOCK_JOBS ?= 2
BLOCK_CONFIGS := gemsa_array gemsa_buf gemsa_bias gemsa_tapsel gemsa_lsbsw gemsa_pdls

signoff:
	@$(MAKE) --no-print-directory -j2 -Otarget signoff-blocks signoff-macro

signoff-blocks:
	@rc=0; for c in $(BLOCK_CONFIGS); do signoff run signoff/$$c.toml -j $(BLOCK_JOBS) || rc=1; done; exit $$rc

signoff-macro:
	signoff run signoff/gemsa.toml -j $(MACRO_JOBS)

gmid: check-kit
	$(PYTHON) tools/gmid.py

probe: all
	@start=$$(date +%s.%N); signoff sim signoff/gemsa.toml probe --corner tt; \
	  end=$$(date +%s.%N); echo "probe: $$(echo "($$end - $$start) / 10" | bc -l | cut -c1-6) s of wall time per simulated us (10 us, tt, with the tool's start-up)"

plot: all
	signoff sim signoff/gemsa.toml update --corner tt --out build/plot/update
	$(PYTHON) tools/plot_update.py build/plot/update/spec/update/tt/wave.dat doc/update_tt.png
	signoff sim signoff/gemsa.toml loop --corner slow_cold --out build/plot/loop
	$(PYTHON) tools/plot_loop.py build/plot/loop/spec/loop/slow_cold/loop.dat doc/loop_slow_cold.png
	signoff sim signoff/gemsa.toml model --corner slow_cold --samples 40 -j $(JOBS) --out build/plot/model
	$(PYTHON) tools/plot_model.py build/plot/model/spec/model slow_cold doc/model_slow_cold.png
	signoff sim signoff/gemsa.toml agree --corner slow_cold --samples 3 -j $(JOBS) --out build/plot/agree
	$(PYTHON) tools/plot_boundaries.py build/plot/agree/spec/agree slow_cold doc/boundaries_slow_cold.png

# Records outside CI
CROSSINGS := slow_cold,ff_hot_low,ss_rc_bcs,ff_rc_wcs,ss_a132_d108,ss_a108_d132,ff_a132_d108,ff_a108_d132

crossings: all
	signoff sim benches/records.toml loop supply wake settle --corner $(CROSSINGS) -j $(JOBS) --out build/records/crossings

mismatch: all
	signoff sim benches/records.toml msb --corner slow_cold --samples 3 -j $(JOBS) --out build/records/mismatch

pdpulse: all
	signoff sim benches/records.toml pdpulse --corner tt --out build/records/pdpulse

tapron: all
	signoff sim benches/records.toml tapron --corner slow_cold --out build/records/tapron

residue: all
	signoff sim benches/records.toml residue --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/records/residue

model-corners: all
	signoff sim benches/records.toml model --corner tt,fast_hot,$(CROSSINGS) --samples 40 -j $(JOBS) \
	  --out build/records/model

# Every tolerance halved. trtol goes from 7 to 3, since ngspice reads xtrtol as a whole number.
HALVED := build/records/halved

halved: all
	rm -rf $(HALVED) && mkdir -p $(HALVED)/project
	git archive HEAD | tar -x -C $(HALVED)/project
	cd $(HALVED)/project && \
	  sed -i 's/reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-12/reltol=5e-5 abstol=5e-14 vntol=5e-8 chgtol=5e-13/' signoff/gemsa.toml && \
	  sed -i 's/^set xtrtol=7$$/set xtrtol=3/' benches/msb.sp && \
	  grep -q 'reltol=5e-5' signoff/gemsa.toml && grep -q '^set xtrtol=3$$' benches/msb.sp && \
	  $(MAKE) all && signoff sim signoff/gemsa.toml msb --corner tt --out ../run

# The buffer's goal benches with the buffer on its schematic, every other block as in the sign-off, for the README's
# schematic-against-extracted table
SCHEMATIC_BUFFER := build/records/schematic_buffer

buffer-schematic: all
	rm -rf $(SCHEMATIC_BUFFER) && mkdir -p $(SCHEMATIC_BUFFER)/project
	git archive HEAD | tar -x -C $(SCHEMATIC_BUFFER)/project
	cd $(SCHEMATIC_BUFFER)/project && \
	  sed -i '/^name = "gemsa_buf"$$/,/^$$/{/^name/!{/^$$/!d}}' signoff/gemsa.toml && \
	  ! grep -q 'gemsa_buf.gds' signoff/gemsa.toml && \
	  $(MAKE) all && signoff sim signoff/gemsa.toml loop noise supply settle wake --corner tt,slow_cold,fast_hot \
	    -j $(JOBS) --out ../run

clean:
	rm -rf build spec
