# Pass and fail count of the Tcl tests
set failures 0

proc check {name condition} {
    if {$condition} {
        puts "test $name: passed"
    } else {
        puts "test $name: failed"
        incr ::failures
    }
}
