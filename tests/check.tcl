# Pass and fail count of the Tcl tests, and their file helpers
set failures 0

proc check {name condition} {
    if {$condition} {
        puts "test $name: passed"
    } else {
        puts "test $name: failed"
        incr ::failures
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
