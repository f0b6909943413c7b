# NOTCH layout rules: Magic extraction and Netgen LVS of sky130_fd_sc_hd cells.
# Include from the top Makefile (or: make -f mk/layout.mk lvs-dfxtp_1).
# Variables: RUN (run folder), PDK_ROOT / PDK from the environment.
#   make $(RUN)/extracted/sky130_fd_sc_hd__dfxtp_1.ext.spice
#   make lvs-dfxtp_1          # prints "LVS dfxtp_1 extracted: match", fails on mismatch
#   make test-lvs             # good + deliberately broken netlist
NOTCH_TOP   ?= $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RUN         ?= $(NOTCH_TOP)/runs/default
PDK         ?= sky130A
EXTRACT_LVS := $(NOTCH_TOP)/scripts/extract_lvs.sh
LAYOUT_LIB  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd

# The PVT corner whose RC corner (extraction style, cells/rc_corners.tsv)
# the extraction takes; empty: the script's default, the first of
# cells/corners.txt. The style used is recorded beside the netlist.
RC_CORNER   ?=

# Magic run depends on the kit layout, our scripts and the RC table.
$(RUN)/extracted/sky130_fd_sc_hd__%.ext.spice: $(LAYOUT_LIB)/mag/sky130_fd_sc_hd__%.mag \
		$(EXTRACT_LVS) $(NOTCH_TOP)/tcl/extract.tcl $(NOTCH_TOP)/cells/rc_corners.tsv
	$(EXTRACT_LVS) extract $* $(RUN)/extracted $(RC_CORNER)

# LVS is a check, not a product: always re-run (cheap, < 1 s).
lvs-%: $(RUN)/extracted/sky130_fd_sc_hd__%.ext.spice
	$(EXTRACT_LVS) lvs $* $(RUN)/extracted

test-lvs:
	$(NOTCH_TOP)/tests/cases/lvs/run_lvs_tests.sh $(RUN)/test_lvs

.PHONY: test-lvs
.PRECIOUS: $(RUN)/extracted/sky130_fd_sc_hd__%.ext.spice
