# Reader for the cz_array placement table

# Returns the 16 rows bottom first, each a list of 24 owners.
proc read_placement {path} {
    set rows {}
    set file [open $path]
    set number 0
    foreach line [split [read $file] "\n"] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        set sites [regexp -all -inline {\S+} $line]
        if {[llength $sites] != 24} {
            close $file
            error "$path:$number: [llength $sites] sites, expected 24"
        }
        foreach owner $sites {
            if {![regexp {^([0-9]|1[0-8]|R|S)$} $owner]} {
                close $file
                error "$path:$number: unknown owner '$owner'"
            }
        }
        lappend rows $sites
    }
    close $file
    if {[llength $rows] != 16} {
        error "$path: [llength $rows] rows, expected 16"
    }
    return [lreverse $rows]
}
