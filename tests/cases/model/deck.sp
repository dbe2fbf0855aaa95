deck title
* a deck that tools/model.tcl composes in tests/model.test
.include ../../../benches/fixture.spice
* lib $ROOT/build/x.so
r1 a 0 1k
.end
