# Naglad driver. `make test` is the project's test command (.ci/run calls it);
# `make demo` runs the whole filter at typical and writes the AC plot.
PYTHON ?= python3
SIGNOFF ?= signoff
AC_RUN = build/signoff/naglad.sim.ac/spec/ac/tt_code_8.0

.PHONY: test pytest signoff demo clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/naglad.toml

demo:
	$(SIGNOFF) sim signoff/naglad.toml ac --corner tt --at code=8 --samples 0
	$(PYTHON) -m naglad.plot $(AC_RUN)/ac.raw build/ac_tt_code8.png
	$(SIGNOFF) sim signoff/naglad.toml thd --corner tt --at code=8 --samples 0

clean:
	rm -rf build
