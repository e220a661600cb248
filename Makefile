PYTHON ?= python3
CONFIG := signoff/trellisclock.toml
STAMP := build/.requirements

.PHONY: setup sim test tables ring pfdcp signoff clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# closed loop on transistors at the typical corner
sim: setup
	signoff sim $(CONFIG) loop --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# kit tables behind the sizing scripts
tables: setup
	$(PYTHON) sizing/tables.py

ring: setup
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) ring --corner $$corner || exit 1; done

pfdcp: setup
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) pfdcp --corner $$corner || exit 1; done

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
