PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt

BENCH ?= loop

.PHONY: setup test logic loop bench signoff clean fault-word-sign

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

logic: $(PY)
	$(PY) -m pytest -q tests/test_logic.py

# one bench at one corner while working
loop: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/pll.toml loop --corner $(CORNER)

bench: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

signoff: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/pll.toml

clean:
	rm -rf build $(VENV)

# planted sign inversion of the DCO word, on a copy of HEAD, through the loop bench at tt
fault-word-sign: $(PY)
	rm -rf build/fault_word_sign && mkdir -p build/fault_word_sign
	git archive HEAD | tar -xf - -C build/fault_word_sign
	cd build/fault_word_sign && patch -p1 < tests/faults/word_sign.patch
	cd build/fault_word_sign && PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/pll.toml loop --corner tt
