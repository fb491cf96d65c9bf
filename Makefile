# CLASP: make setup study (main job), make setup test (tests).
.PHONY: setup test study size bench signoff unmet

RIVALS_DRAWN = anvr npvr npcvr
RIVALS_LAID_OUT = npvr

# Debian packages the driver and its tests use (shared with .ci/run)
setup:
	bash .ci/run --setup-only

test:
	tclsh tests/all.tcl

BENCHES = tempco supply psrr startup

# the main job: hand analysis and every bench of every drawn rival, signoff
# of every rival with a layout, then the unmet list; a step whose gates miss
# (exit 1) does not stop the others
study:
	-$(MAKE) -s size
	-$(MAKE) -s bench
	-$(MAKE) -s signoff
	tclsh clasp.tcl unmet

size:
	@rc=0; for r in $(RIVALS_DRAWN); do tclsh clasp.tcl size $$r -vdd 1.2 -itotal 200n || rc=1; done; exit $$rc

bench:
	@rc=0; for r in $(RIVALS_DRAWN); do for b in $(BENCHES); do tclsh clasp.tcl bench $$r $$b || rc=1; done; done; exit $$rc

signoff:
	@rc=0; for r in $(RIVALS_LAID_OUT); do tclsh clasp.tcl signoff $$r || rc=1; done; exit $$rc

unmet:
	tclsh clasp.tcl unmet
