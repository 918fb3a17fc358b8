# Routes tests/fixtures/nets/straight.*, run from the repository root
set ::route(platform) $::env(FLOW_HOME)/platforms/sky130hd
set ::route(verilog) tests/fixtures/nets/straight.v
set ::route(placement) tests/cases/nets/straight.place
set ::route(spef) tests/fixtures/nets/straight.spef
set ::route(def) tests/fixtures/nets/straight.def
set ::route(drc) tests/fixtures/nets/straight.def.drc
set ::route(iterations) 64
source tcl/route.tcl
