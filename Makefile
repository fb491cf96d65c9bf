# CLASP: make setup signoff (main job), make setup test (tests).
.PHONY: setup test signoff unmet

# Debian packages the driver and its tests use (shared with .ci/run)
setup:
	bash .ci/run --setup-only

test:
	tclsh tests/all.tcl

signoff:
	tclsh clasp.tcl signoff npvr

unmet:
	tclsh clasp.tcl unmet
