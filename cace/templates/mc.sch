v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wraps the bench deck of the same name in benches/. The deck holds the DUT, its well overlay and the walk. The corner's mismatch section is loaded, and each iteration is one sample with its own seed.} 0 -120 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 0 0 0 0 {name=BENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.option gmin=1e-18 abstol=1e-18
.option seed=CACE\{iterations\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/CACE\{filename\}.spice
.control
echo CACE\{N\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
