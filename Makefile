PYTHON ?= python3
CONFIG := signoff/trellisclock.toml
CORNERS := tt ss_hot ff_cold
STAMP := build/.requirements

.PHONY: setup sim loop-corners loop-full lock-plots test tables ring pfdcp phases injlock phases-known-answer cells logic model refstop crossings known-answer ph7-load breakdown signoff clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# closed loop on transistors at the typical corner
sim: setup
	@echo "sim: closed loop on transistors at tt, about 27 CPU minutes of ngspice"
	signoff sim $(CONFIG) loop --corner tt
	@echo "sim: done"

# closed loop at every corner, about 90 CPU minutes, and its lock transients drawn into doc/
loop-corners: setup
	for c in $(CORNERS); do signoff sim $(CONFIG) loop --corner $$c --out build/signoff/loop_$$c || exit 1; done

# outside CI: the transistor loop settled at beta 1/2 on two windows 1 us apart, then the fine
# window, at every corner
loop-full: setup
	for c in $(CORNERS); do $(PYTHON) benches/loop.py --corner $$c --full --dir build/loop_full_$$c || exit 1; done

lock-plots: setup
	for c in $(CORNERS); do $(PYTHON) benches/loop.py --corner $$c --replot build/signoff/loop_$$c/spec/loop/$$c --run-name "loop sim" --plot doc/lock_transient_$$c.png || exit 1; done

test: setup
	$(PYTHON) -m pytest -q tests

# kit tables behind the sizing scripts
tables: setup
	$(PYTHON) sizing/tables.py

ring pfdcp phases injlock: setup
	for corner in $(CORNERS); do echo "$@ at $$corner"; signoff sim $(CONFIG) $@ --corner $$corner || exit 1; done

cells: setup
	for bench in bias cp div lockdet vcmon refmon pd restart; do \
	  for corner in $(CORNERS); do echo "$$bench at $$corner"; signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

logic: setup
	signoff sim $(CONFIG) logic

model: setup
	for corner in $(CORNERS); do $(PYTHON) -m model report --corner $$corner || exit 1; done

# outside CI: the reference stopped for 300 ns in the closed loop, about 14 CPU minutes a beta
refstop: setup
	for beta in half one; do echo "refstop at tt, beta $$beta"; $(PYTHON) benches/refstop.py --corner tt --beta $$beta --dir build/refstop_$$beta || exit 1; done

# outside CI: each block's shortest bench at slow and cold, fast and hot at 1.71 V, and the
# passives against the transistors, about 40 CPU minutes
crossings: setup
	$(PYTHON) benches/crossings.py

# outside CI: the phases bench with the ring servoed 0.3 % fast and slow, about 3 CPU minutes each
phases-known-answer: setup
	for offset in 0.3 -0.3; do $(PYTHON) benches/phases.py --corner tt --target-offset-pct $$offset --cycles 6 --dir build/phases_offset_$$offset || exit 1; done

# outside CI: the offset bench against a planted delay in the detector's reference tap
known-answer: setup
	PFDCP_KNOWN_ANSWER=1 $(PYTHON) -m pytest -q -s tests/test_offset.py -k planted_reference_tap

# outside CI: the offset with 10 fF more on PH7, the user's output, against the same bench with
# the nominal 20 fF, at every corner, about 25 CPU minutes
ph7-load: setup
	for c in $(CORNERS); do for x in 0 10; do $(PYTHON) benches/pfdcp.py --corner $$c --ph7-extra-ff $$x --dir build/ph7_$${c}_$$x > build/ph7_$${c}_$$x.log || exit 1; done; \
	  echo "$$c: static_phase_error_ps at 20 and 30 fF on PH7:" $$(grep -h '^static_phase_error_ps' build/ph7_$${c}_0.log build/ph7_$${c}_10.log | cut -d' ' -f3); done

# outside CI: the offset under mismatch with one group of blocks mismatched at a time, 8 tt
# samples each, about 190 CPU minutes on JOBS cores
JOBS ?= 2
breakdown: setup
	$(PYTHON) benches/breakdown.py --samples 8 --jobs $(JOBS) --dir build/breakdown

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
