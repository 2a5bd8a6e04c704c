# Magic exits 0 after a Tcl error in the script it runs, so pa_core.tcl runs under catch.
if {[catch {source [file join [file dirname [info script]] pa_core.tcl]} message]} {
    puts stderr "pa_core: $message"
    exit 1
}
