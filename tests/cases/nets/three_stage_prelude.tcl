# Routes tests/fixtures/nets/three_stage.*, run from the repository root
set ::route(platform) $::env(FLOW_HOME)/platforms/sky130hd
set ::route(verilog) tests/fixtures/nets/three_stage.v
set ::route(placement) tests/cases/nets/three_stage.place
set ::route(spef) tests/fixtures/nets/three_stage.spef
set ::route(def) tests/fixtures/nets/three_stage.def
set ::route(drc) tests/fixtures/nets/three_stage.def.drc
set ::route(iterations) 64
source tcl/route.tcl
