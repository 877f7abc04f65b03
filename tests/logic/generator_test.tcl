# Checks and runs shared by the generator tests. The test sets generator, work, output
# (the generated file's name) and extension (of its written cases) before sourcing this.
source [file join [file dirname [info script]] .. check.tcl]

proc generate {source} {
    set output [file join $::work $::output]
    file delete -force $output
    set status [catch {exec tclsh $::generator $source $output 2>@1} message]
    set text ""
    if {[file exists $output]} {
        set handle [open $output r]
        set text [read $handle]
        close $handle
    }
    return [list $status $text]
}

proc write_case {name lines} {
    set file [file join $::work $name.$::extension]
    set handle [open $file w]
    puts $handle [join $lines "\n"]
    close $handle
    return $file
}
