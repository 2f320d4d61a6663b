# Runs an extraction procedure on arguments taken from the environment.
# Magic exits with status 0 after a script error, so every failure is
# caught here and turned into a message and a non-zero exit.
proc run_checked {command names} {
    set values {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "ustrip extract error: $name is not set"
            exit 1
        }
        lappend values $::env($name)
    }
    if {[catch {$command {*}$values} message]} {
        puts stderr "ustrip extract error: $message"
        exit 1
    }
    quit -noprompt
}
