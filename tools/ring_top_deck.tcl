# An operating-point copy of benches/ring_top.sp: its title, the corner header, the kit's
# standard cells and the given cell netlists, its circuit, then op and PRINT in place of its
# control section.
proc ring_top_op_deck {deck header kit paths print} {
    set lines [split $deck \n]
    set text "[lindex $lines 0]\n.include $header\n"
    append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    foreach path $paths {
        append text ".include $path\n"
    }
    set body [join [lrange $lines 1 end] \n]
    set control [string first "\n.control" $body]
    if {$control < 0} {
        error "benches/ring_top.sp has no control section"
    }
    append text [string range $body 0 $control]
    append text ".control\nset num_threads=1\nop\nprint $print\n.endc\n.end\n"
    return $text
}
