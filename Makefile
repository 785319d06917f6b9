# Ondrel: set-up, benches, tests and the sign-off.
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: setup lane model measure logic flow tests test wire2x crossed pi rx_gate channel tx rx clk_rx slicer trim_bits budget clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

# main job: the transistor lane at typ on the code the logic found on the model
lane model measure pi rx_gate channel rx clk_rx slicer trim_bits: setup
	$(PYTHON) bench/$@.py

# the TX blocks, then the TX clock chains from reset with the gate enable's retime
tx: setup
	$(PYTHON) bench/tx.py
	$(PYTHON) bench/tx_clk.py

logic:
	$(PYTHON) bench/logic.py

# estimates from recorded figures (budget/inputs.toml), no simulation; writes doc/plots/bathtub.png
budget: setup
	$(PYTHON) budget/budget.py --plot

# the three logic blocks through the kit's OpenROAD flow (bench/flow.py, flow/run.sh)
flow:
	$(PYTHON) bench/flow.py

tests: setup
	$(PYTHON) tests/run.py

# what CI runs: the tests, the sign-off, the cost of each bench run, then the pending list
test: tests
	@mkdir -p build
	@set -o pipefail; signoff run signoff/ondrel.toml 2>&1 | tee build/signoff.log; rc=$$?; \
	echo; echo "== core-minutes (CPU of each bench's child processes) and wall time of every bench run =="; \
	$(PYTHON) bench/cost_table.py build/signoff/ondrel || echo "cost table: the sign-off's output could not be read"; \
	echo; echo "== signoff/pending: what is not met or not built yet, with its reason =="; \
	cat signoff/pending; \
	last=$$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1); \
	echo; echo "verdict: $$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make test: the sign-off failed (exit $$rc)"; exit 1;; esac

# sweep outside CI: the pi and lane benches with every wire load doubled, at every corner; rows not
# met (and the half-speed rows, not built) make signoff's exit non-zero, which is printed, not fatal
WIRE2X_CORNERS ?= typ,slow,fast
wire2x: setup
	@mkdir -p build/wire2x
	@signoff sim signoff/ondrel.toml pi lane --corner $(WIRE2X_CORNERS) --at wire=2 --out build/wire2x \
	  > build/wire2x.log 2>&1; rc=$$?; cat build/wire2x.log; echo "wire2x: signoff sim exit $$rc"

# sweep outside CI: one block bench at the crossed corners A-D (bench/crossed.py), e.g.
# make crossed BENCH=pi CROSSINGS="A B"; output under $(CROSSED_ROOT)/BENCH_X
BENCH ?=
CROSSINGS ?= A B C D
export CROSSED_ROOT ?= /tmp/ondrel_run/crossed
crossed: setup
	$(PYTHON) bench/crossed.py $(BENCH) $(CROSSINGS)

clean:
	rm -rf build
