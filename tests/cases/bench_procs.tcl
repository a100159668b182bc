# A copy of the reference's files with one patch of tests/faults applied.
proc patched {name files} {
    global root run_root
    set copy [file join $run_root copy_$name]
    file delete -force $copy
    foreach file $files {
        file mkdir [file join $copy [file dirname $file]]
        file copy [file join $root $file] [file join $copy $file]
    }
    exec patch -s -d $copy -p1 -i [file join $root tests faults $name.patch]
    return $copy
}

# A bench deck that includes the walk and the DUT of a patched copy.
proc copied_deck {copy bench} {
    global root
    set map {}
    foreach file {vref_walk.spice vref_dut.spice} {
        lappend map "\$ROOT/benches/$file" [file join $copy benches $file]
    }
    set walk [file join $copy benches vref_walk.spice]
    write_text $walk [string map $map [read_text $walk]]
    string map $map [read_text [file join $root benches $bench.spice]]
}

# The params file with one guard value moved.
proc params_with {name key index value} {
    global params run_root
    set copy $params
    dict set copy $key [lreplace [dict get $copy $key] $index $index [format %.6f $value]]
    set path [file join $run_root params_$name.params]
    vrefsize::write_params $path $copy
    return $path
}

proc no_figure {result} {
    if {[dict size [figures_of [dict get $result post]]]} {
        error "printed [dict get $result post]"
    }
    if {[dict get $result post_status] == 0} {
        error "the figures script exited with 0 and printed no figure"
    }
    string trim [lindex [split [dict get $result post] \n] 0]
}
