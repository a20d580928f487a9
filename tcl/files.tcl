namespace eval files {}

proc files::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc files::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
