# Ondrel: one Makefile for set-up, benches and the sign-off.
# make lane     the transistor lane at typ: errors, bits, eye width, timing margin, energy, eye PNG
# make test     what CI runs: the sign-off, then the pending list
# make pi | channel | tx | rx | clk_rx   one block bench at typ (a run folder under build/)
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: setup lane test pi channel tx rx clk_rx clean

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib

lane:
	$(PYTHON) bench/lane.py

pi channel tx rx clk_rx:
	$(PYTHON) bench/$@.py

test:
	@mkdir -p build
	@set -o pipefail; signoff run signoff/ondrel.toml 2>&1 | tee build/signoff.log; rc=$$?; \
	echo; echo "== signoff/pending: what is not met or not built yet, with its reason =="; \
	cat signoff/pending; \
	last=$$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1); \
	echo; echo "verdict: $$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make test: the sign-off failed (exit $$rc)"; exit 1;; esac

clean:
	rm -rf build
