# Naglad driver. `make test` is the project's test command (.ci/run calls it);
# `make demo` runs the whole filter at typical and writes the AC plot.
SIGNOFF ?= signoff
AC_RUN = build/signoff/naglad.sim.ac/spec/ac/tt_code_8.0
VENV = build/venv

.PHONY: test pytest signoff demo clean

test: pytest signoff

pytest: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

# signoff runs the bench scripts as python3, so the venv leads the path
signoff: $(VENV)/bin/python
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/naglad.toml

# The venv's python links to the system interpreter, and touch follows the
# link, so the install is stamped in a file of its own.
$(VENV)/bin/python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# the bench scripts run as python3, so the venv leads the path
demo: $(VENV)/bin/python
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim signoff/naglad.toml ac --corner tt --at code=8 --samples 0
	$(VENV)/bin/python -m naglad.plot $(AC_RUN)/ac.raw build/ac_tt_code8.png
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim signoff/naglad.toml thd --corner tt --at code=8 --samples 0

clean:
	rm -rf build
