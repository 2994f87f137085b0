# The sequencer for ngspice's d_cosim, built by vlnggen into build/gemsa_seq_cosim.so

# vlnggen names the library after the first *.v file and works in the current folder, so the build runs
# inside build/. It exits 0 even when Verilator or g++ fails, so the rule checks its result itself.
# Verilator's own flags are kept (-Os, no -march=native: gcc 12.2 miscompiles under it).

SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

SEQ_BUILD  := build
SEQ_SO     := $(SEQ_BUILD)/gemsa_seq_cosim.so
SEQ_OBJDIR := $(SEQ_BUILD)/gemsa_seq_cosim_obj_dir
# The wrapper first, since it names the library and is the top module
SEQ_SRCS   := rtl/gemsa_seq_cosim.v rtl/gemsa_seq.sv
# Extra Verilator arguments, e.g. -GHOLD_CYCLES=100
SEQ_VFLAGS ?=
SEQ_NGSPICE  ?= ngspice
SEQ_VERILATOR ?= verilator

.PHONY: seq-cosim seq-cosim-clean

seq-cosim: $(SEQ_SO)

$(SEQ_SO): $(SEQ_SRCS) rtl/seq.mk
	@command -v $(SEQ_VERILATOR) >/dev/null 2>&1 || { echo "seq.mk: ERROR: verilator not found on PATH" >&2; exit 1; }
	@command -v $(SEQ_NGSPICE) >/dev/null 2>&1 || { echo "seq.mk: ERROR: ngspice not found on PATH" >&2; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	rm -rf $(SEQ_SO) $(SEQ_OBJDIR)
	cd $(SEQ_BUILD) && $(SEQ_NGSPICE) vlnggen -- -Wall --top-module gemsa_seq_cosim $(SEQ_VFLAGS) \
	  $(addprefix ../,$(SEQ_SRCS)) </dev/null >gemsa_seq_cosim.log 2>&1 \
	  || { cat gemsa_seq_cosim.log >&2; echo "seq.mk: ERROR: ngspice vlnggen failed" >&2; exit 1; }
	@test -s $(SEQ_SO) || { cat $(SEQ_BUILD)/gemsa_seq_cosim.log >&2; \
	  echo "seq.mk: ERROR: vlnggen made no $(SEQ_SO) (see the log above)" >&2; exit 1; }
	@# Port order check
	@# d_cosim maps the ports in the order of outputs.h, and gemsa_top needs dout_hi before dout_lo.
	@grep -o 'VL_DATA([^)]*)' $(SEQ_OBJDIR)/outputs.h | tr '\n' ' ' \
	  | grep -qx 'VL_DATA(,dout_hi,18,0) VL_DATA(,dout_lo,31,0) ' \
	  || { rm -f $(SEQ_SO); echo "seq.mk: ERROR: unexpected output order in $(SEQ_OBJDIR)/outputs.h" >&2; exit 1; }
	@grep -o 'VL_DATA([^)]*)' $(SEQ_OBJDIR)/inputs.h | tr '\n' ' ' \
	  | grep -qx 'VL_DATA(16,din,13,0) ' \
	  || { rm -f $(SEQ_SO); echo "seq.mk: ERROR: unexpected inputs in $(SEQ_OBJDIR)/inputs.h" >&2; exit 1; }
	@echo "seq.mk: built $(SEQ_SO)"

seq-cosim-clean:
	rm -rf $(SEQ_SO) $(SEQ_OBJDIR) $(SEQ_BUILD)/gemsa_seq_cosim.log

# Default goal back to an including Makefile
ifneq ($(firstword $(MAKEFILE_LIST)),rtl/seq.mk)
.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
endif
