# Prints vref for sample SIGNOFF_SEED from the values given with commas
# between them, and nothing where the value is a dash.
set value [lindex [split [lindex $argv 0] ,] $env(SIGNOFF_SEED)-1]
if {$value ne "-"} {
    puts "vref = $value"
}
