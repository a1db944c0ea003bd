# bobfront: build the views, sign them off, run the own tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
KITS := sky130
CONFIGS := $(foreach kit,$(KITS),signoff/frontend_$(kit).toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all build signoff test setup clean mc study attempt2 corners trip-step ci-time

all: build signoff

# the package and its test runner, in a venv that reuses the system's NumPy and Jinja2
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# the views of every kit, then each kit's extracted wiring against its budget
build: setup
	$(foreach kit,$(KITS),$(PY) -m bobfront.build $(kit) &&) true
	$(foreach kit,$(KITS),signoff extract signoff/frontend_$(kit).toml --to build/$(kit)/extracted && \
	  $(PY) -m bobfront.checks.wiring --kit $(kit) --netlist build/$(kit)/extracted/spad_frontend.spice \
	    --report build/$(kit)/wiring.md &&) true

signoff:
	$(foreach config,$(CONFIGS),signoff run $(config) &&) true

# the trip bench over more mismatch samples at tt, into reports/
SAMPLES ?= 200
mc: build
	$(PY) -m bobfront.studies.montecarlo --kit sky130 --samples $(SAMPLES)

# the trip rows on the relaxed-step trip deck against its 0.1 ns reference, into reports/
trip-step: build
	$(PY) -m bobfront.studies.trip_step --kit sky130

# .ci/run on a clean clone of HEAD on two cores with an empty HOME, into reports/ci_time.md
ci-time: setup
	$(PY) -m bobfront.studies.ci_time

# the comparator candidates on both kits, with the extracted tile's wiring, into reports/
study: build
	$(PY) -m bobfront.studies.comparator --kits sky130 sg13g2

# the attempt-2 comparator on both kits at every corner, with mismatch, into reports/
attempt2: build
	$(PY) -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs $(JOBS)
JOBS ?= 4

# the sizing code's gate-voltage tables at every locked corner, from the kits' models
corners: setup
	$(foreach kit,sky130 sg13g2,$(PY) -m bobfront.sizing.corners --kit $(kit) &&) true

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
