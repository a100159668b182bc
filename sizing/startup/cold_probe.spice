* start-up with ammeters on the paths into VREF
.include $ROOT/sizing/startup/dut_probe.spice
.include $ROOT/cells/vref/wells_planned.spice
.include $ROOT/build/startup_study/study/startup_bench.spice
.include $ROOT/sizing/startup/probe_control.spice
.end
