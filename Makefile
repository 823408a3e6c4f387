PYTHON ?= python3
CONFIG := signoff/ostinato.toml
PACKAGES := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0

.PHONY: setup loop ring taps gate signoff test clean

setup:
	$(PYTHON) -m pip install -q $(PACKAGES)

# closed loop at the typical corner, figures printed
loop: setup
	signoff sim $(CONFIG) loop --corner tt --out build/sim-loop

ring taps gate: setup
	signoff sim $(CONFIG) $@ --corner tt --out build/sim-$@

signoff: setup
	signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
