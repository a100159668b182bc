# MODEL CARDS
# Returns the parameters of one diode model inside one kit subcircuit, numbers only.
proc model_card {path subckt model} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set starts [lsearch -all -regexp -nocase $lines "^\\.subckt\\s+$subckt\\s"]
    if {[llength $starts] != 1} {
        error "[llength $starts] definitions of $subckt in $path"
    }
    set card [dict create]
    set inside 0
    foreach line [lrange $lines [lindex $starts 0] end] {
        if {[regexp -nocase {^\.ends} $line]} break
        if {!$inside} {
            if {[regexp -nocase "^\\.model\\s+$model\\s+d(\\s+(.*))?\$" $line -> - rest]} {
                set inside 1
                set line "+ $rest"
            } else {
                continue
            }
        }
        if {[regexp {^\s*(\*.*)?$} $line]} continue
        if {![regexp {^\+(.*)$} $line -> pairs]} break
        foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|\S+)} $pairs] {
            set key [string tolower $key]
            if {[dict exists $card $key]} {
                error "$key given twice in model $model"
            }
            dict set card $key $value
        }
    }
    if {!$inside} {
        error "no model $model under $subckt"
    }

    # ngspice's sidewall emission coefficient defaults to 1, not to n
    if {![dict exists $card ns]} {
        dict set card ns 1
    }
    foreach key {js jsw n ns eg xti tref} {
        if {![dict exists $card $key]} {
            error "model $model has no $key"
        }
        if {![string is double -strict [dict get $card $key]]} {
            error "model $model: $key '[dict get $card $key]' is not a number"
        }
    }
    return $card
}

# HAND CALCULATION
# ngspice's temperature law of diotemp.c, with tnom = tref, area in um2 and perim in um.
proc hand_current {card area perim celsius reverse} {
    set temperature [expr {$celsius + 273.15}]
    set nominal [expr {[dict get $card tref] + 273.15}]
    set ratio [expr {$temperature / $nominal}]
    set thermal [expr {1.380649e-23 * $temperature / 1.602176634e-19}]
    set eg [expr {double([dict get $card eg])}]
    set xti [expr {double([dict get $card xti])}]

    set total 0.0
    foreach {density size emission} [list [dict get $card js] $area [dict get $card n] \
                                          [dict get $card jsw] $perim [dict get $card ns]] {
        set saturation [expr {$density * $size * exp(($ratio - 1) * $eg / ($emission * $thermal)) \
            * pow($ratio, $xti / $emission)}]
        set total [expr {$total + $saturation * (1 - exp(-$reverse / ($emission * $thermal)))}]
    }
    return $total
}
