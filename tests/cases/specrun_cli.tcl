# The runner's exit status and output.
proc specrun_cli {arguments} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root tools specrun.tcl] {*}$arguments 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $output
}
