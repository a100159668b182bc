set failures 0

proc check {name script} {
    global failures
    if {[catch {uplevel 1 $script} detail]} {
        puts "FAIL $name: $detail"
        incr failures
    } else {
        puts "PASS $name: $detail"
    }
}

proc finish {label} {
    global failures
    if {$failures} {
        puts "$label: $failures checks failed"
        exit 1
    }
    puts "$label: all checks passed"
}

# The script must fail with every fragment in its message, so an unrelated error fails.
proc refused {script fragments} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted, giving '$message'"
    }
    foreach fragment $fragments {
        if {[string first $fragment $message] < 0} {
            error "refused without '$fragment': $message"
        }
    }
    return $message
}

# FIGURES
# Every line that mentions the name counts, so a second or malformed line is caught.
proc figures {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\s*=" $line]} continue
        if {![regexp "^$name = (\\S+)\$" $line -> value] || ![string is double -strict $value]} {
            error "malformed line '$line'"
        }
        lappend values $value
    }
    return $values
}

proc figure {text name} {
    set values [figures $text $name]
    if {[llength $values] != 1} {
        error "[llength $values] lines of $name"
    }
    return [lindex $values 0]
}

# FILES
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# TEST LAYOUTS
# Runs a Magic drawing script of tests/cases with its variant and output
# path in the environment, under the given prefix (WELLS_, RING_), and
# returns the GDS it wrote.
proc draw_layout {script prefix variant dir} {
    global env
    set gds [file join $dir $variant.gds]
    set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
    set env(${prefix}VARIANT) $variant
    set env(${prefix}GDS) $gds
    exec timeout 120 magic -dnull -noconsole -rcfile $rcfile $script \
        < /dev/null > [file join $dir draw_$variant.log] 2>@1
    if {![file isfile $gds]} {
        error "Magic drew no test layout for $variant"
    }
    return $gds
}

# NGSPICE AND BENCHES
source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchrun.tcl]

# Exit status and output of a command; -1 when it did not exit normally.
proc exit_and_output {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $output
}
