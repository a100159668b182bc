# Reads the part of TOML that the sign-off configurations and limits use:
# tables, arrays of tables, bare keys, strings, numbers, booleans, one-line
# arrays and inline tables. Anything else is refused with its line number.
namespace eval toml {}

proc toml::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} message]} {
        error "$path: $message"
    }
    return $message
}

# Arrays of tables come back as lists of dictionaries, tables as
# dictionaries, arrays as lists and booleans as 1 and 0.
proc toml::parse {text} {
    set result [dict create]
    set target {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim [strip_comment $line]]
        if {$body eq ""} continue

        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $body -> name]} {
            dict lappend result $name [dict create]
            set target [list array $name]
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]$} $body -> name]} {
            if {[dict exists $result $name]} {
                error "line $number: table \[$name\] is defined twice"
            }
            dict set result $name [dict create]
            set target [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $body -> key rest]} {
            error "line $number: unread line '$line'"
        }
        if {[catch {value $rest 0} parsed]} {
            error "line $number: $parsed in '$line'"
        }
        lassign $parsed item next
        if {[string trim [string range $rest $next end]] ne ""} {
            error "line $number: text after the value in '$line'"
        }

        switch -- [lindex $target 0] {
            array {
                set name [lindex $target 1]
                set tables [dict get $result $name]
                set table [lindex $tables end]
                if {[dict exists $table $key]} {
                    error "line $number: key $key is given twice"
                }
                dict set table $key $item
                lset tables end $table
                dict set result $name $tables
            }
            table {
                set name [lindex $target 1]
                if {[dict exists $result $name $key]} {
                    error "line $number: key $key is given twice"
                }
                dict set result $name $key $item
            }
            default {
                if {[dict exists $result $key]} {
                    error "line $number: key $key is given twice"
                }
                dict set result $key $item
            }
        }
    }
    return $result
}

proc toml::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 $index-1]
        }
    }
    return $line
}

# VALUES
# Each returns the value and the index just past it.
proc toml::value {text index} {
    set index [skip $text $index]
    set character [string index $text $index]
    switch -- $character {
        "\"" { return [quoted $text $index] }
        "\[" { return [array_value $text $index] }
        "\{" { return [inline_table $text $index] }
    }
    if {[regexp -start $index {\A(true|false)\M} [string range $text $index end] word]} {
        return [list [expr {$word eq "true"}] [expr {$index + [string length $word]}]]
    }
    if {[regexp {^[+-]?([0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?)} [string range $text $index end] word]} {
        return [list $word [expr {$index + [string length $word]}]]
    }
    if {$character eq ""} {
        error "a value is missing"
    }
    error "unread value at '[string range $text $index end]'"
}

proc toml::skip {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

proc toml::quoted {text index} {
    set result ""
    for {set at [expr {$index + 1}]} {$at < [string length $text]} {incr at} {
        set character [string index $text $at]
        if {$character eq "\""} {
            return [list $result [expr {$at + 1}]]
        }
        if {$character eq "\\"} {
            incr at
            set escaped [string index $text $at]
            switch -- $escaped {
                "\"" { append result "\"" }
                "\\" { append result "\\" }
                n { append result \n }
                t { append result \t }
                default { error "unknown escape \\$escaped" }
            }
            continue
        }
        append result $character
    }
    error "a string is not closed"
}

proc toml::array_value {text index} {
    set items {}
    set index [skip $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\]"} {
        return [list $items [expr {$index + 1}]]
    }
    while 1 {
        lassign [value $text $index] item index
        lappend items $item
        set index [skip $text $index]
        set character [string index $text $index]
        if {$character eq "\]"} {
            return [list $items [expr {$index + 1}]]
        }
        if {$character ne ","} {
            error "an array is not closed"
        }
        set index [skip $text [expr {$index + 1}]]
        if {[string index $text $index] eq "\]"} {
            return [list $items [expr {$index + 1}]]
        }
    }
}

proc toml::inline_table {text index} {
    set table [dict create]
    set index [skip $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\}"} {
        return [list $table [expr {$index + 1}]]
    }
    while 1 {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
            error "an inline table has no key at '[string range $text $index end]'"
        }
        if {[dict exists $table $key]} {
            error "key $key is given twice"
        }
        lassign [value $text [expr {$index + [string length $match]}]] item index
        dict set table $key $item
        set index [skip $text $index]
        set character [string index $text $index]
        if {$character eq "\}"} {
            return [list $table [expr {$index + 1}]]
        }
        if {$character ne ","} {
            error "an inline table is not closed"
        }
        set index [skip $text [expr {$index + 1}]]
    }
}
