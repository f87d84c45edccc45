# =============================================================================
# Makefile    gorelock build, characterisation and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gorelock.toml

.PHONY: all main test unit signoff rtl cases logic-sweeps blocks dac-mismatch clean

all: main

# -----------------------------------------------------------------------------
# RTL for the d_cosim runs
# -----------------------------------------------------------------------------
build/rtl/accumulator.vvp: rtl/accumulator.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/accumulator.vvp

# -----------------------------------------------------------------------------
# Main job: characterise and lock at the typical corner
# -----------------------------------------------------------------------------
main:
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(SIGNOFF) sim $(CONFIG) standby --corner tt
	$(SIGNOFF) sim $(CONFIG) outbuf --corner tt
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at ratio=20
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at ratio=10

# -----------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off run
# -----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

test: unit signoff

# -----------------------------------------------------------------------------
# Longer sweeps, outside CI
# -----------------------------------------------------------------------------
# Bias, PFD, sampler, divider, OTA and pump benches at tt, ss, ff and the two
# crossings, recorded in doc/results/blocks.md.
blocks:
	$(PYTHON) benches/blocks.py

# The integral DAC's carries over 32 fixed delvtrand seeds at tt.
dac-mismatch:
	signoff sim benches/blocks.toml dac_mismatch --corner tt --out build/dac-mismatch

# The logic bench's DR-1, DR-2 and DR-3 sweeps in full (about 6 CPU-minutes).
logic-sweeps:
	$(PYTHON) benches/logic.py --sweeps full --cases "dr1|dr2|dr3"

# -----------------------------------------------------------------------------
# Test inputs written by ngspice
# -----------------------------------------------------------------------------
WRDATA := tests/cases/wrdata_tran.dat tests/cases/wrdata_ac.dat

tests/cases/wrdata_%.dat: tests/cases/wrdata_%.sp
	cd tests/cases && ngspice -b wrdata_$*.sp > /dev/null

cases: $(WRDATA)

clean:
	rm -rf build sim_build results.xml
