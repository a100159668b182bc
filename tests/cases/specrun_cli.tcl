# The runner's exit status and output.
proc specrun_cli {arguments} {
    global root
    exit_and_output [list tclsh [file join $root tools specrun.tcl] {*}$arguments]
}
