v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wraps the bench deck of the same name in benches/. The deck holds the DUT, its well overlay and the walk.} 0 -120 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 0 0 0 0 {name=BENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option gmin=1e-18 abstol=1e-18
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/CACE\{filename\}.spice
.control
echo CACE\{N\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
