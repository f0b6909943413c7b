# NOTCH proof targets: OpenSTA and Yosys read every Liberty file written.
# Include from the top Makefile, or: make -f mk/proof.mk proof PROOF_LIBS="..."
PROOF_ROOT  ?= $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROOF_LIBS  ?= $(shell find $(PROOF_ROOT)/runs -name '*.lib' 2>/dev/null | sort)
PROOF_WORK  ?= /tmp/proof_work
export PROOF_WORK

.PHONY: proof proof-sta proof-yosys proof-selftest
proof: proof-selftest proof-sta proof-yosys

proof-sta:
	@test -n "$(PROOF_LIBS)" || { echo "PROOF-STA VERDICT: FAIL (no Liberty files; set PROOF_LIBS)"; exit 1; }
	$(PROOF_ROOT)/scripts/proof_sta.sh $(PROOF_LIBS)

proof-yosys:
	@test -n "$(PROOF_LIBS)" || { echo "PROOF-YOSYS VERDICT: FAIL (no Liberty files; set PROOF_LIBS)"; exit 1; }
	$(PROOF_ROOT)/scripts/proof_yosys.sh $(PROOF_LIBS)

proof-selftest:
	$(PROOF_ROOT)/tests/cases/proof/run_proof_tests.sh
