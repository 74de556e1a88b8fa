# Guard rings: closed tap rings with contacts up to metal1, and the cell driver

# Draw a closed ring whose inner edge is the box x0 y0 x1 y1. Returns the
# outer box and the metal1 rectangle that carries the ring's label.
proc kindred::ring_draw {kind x0 y0 x1 y1} {
    if {$kind eq "ptap"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    set e [rule tap_cont_enclosure]
    set t [expr {[rule contact] + 2 * $e}]
    set ox0 [expr {$x0 - $t}]
    set oy0 [expr {$y0 - $t}]
    set ox1 [expr {$x1 + $t}]
    set oy1 [expr {$y1 + $t}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach layer [list $tap li m1] {
        foreach side $sides {
            paint_rect $layer {*}$side
        }
    }

    # cuts stop short of the corners, so that the vertical strips keep
    # their spacing to the horizontal ones
    set gap [expr {[rule contact_space] + $e}]
    set mgap [expr {[rule mcon_space] + $e}]
    foreach {layer space} [list $cont $gap mcon $mgap] {
        paint_rect $layer [expr {$ox0 + $e}] [expr {$oy0 + $e}] [expr {$ox1 - $e}] [expr {$y0 - $e}]
        paint_rect $layer [expr {$ox0 + $e}] [expr {$y1 + $e}] [expr {$ox1 - $e}] [expr {$oy1 - $e}]
        paint_rect $layer [expr {$ox0 + $e}] [expr {$y0 + $space}] [expr {$x0 - $e}] [expr {$y1 - $space}]
        paint_rect $layer [expr {$x1 + $e}] [expr {$y0 + $space}] [expr {$ox1 - $e}] [expr {$y1 - $space}]
    }
    if {$kind eq "ntap"} {
        set w [rule nwell_diff_enclosure]
        paint_rect nwell [expr {$ox0 - $w}] [expr {$oy0 - $w}] [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }
    return [dict create outer [list $ox0 $oy0 $ox1 $oy1] label [lindex $sides 0]]
}

# Public entry of every primitive: defaults, checks, then drawing. Nothing
# is drawn when a check fails.
proc kindred::make_cell {primitive params} {
    # the loaded technology, when run in Magic; ::tech fails there with an
    # empty message, so the magic namespace is named
    set kit [expr {[llength [info commands ::magic::tech]] ? [magic::tech name] : ""}]
    set params [validate $params [${primitive}_defaults] $kit]
    set params [${primitive}_check $params]
    return [${primitive}_draw $params]
}

# Draw a validated cell: its rows, the ring and the ports.
proc kindred::draw_cell {params} {
    variable extent
    set name [dict get $params name]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "kindred: cell $name exists already"
    }
    load $name -silent
    set extent {}
    set row [draw_row $params [lindex [dict get $params plans] 0] 0]
    set guard [dict get $params guard]
    set clear [rule ring_clearance]
    lassign $extent ex0 ey0 ex1 ey1
    set x0 [expr {$ex0 - $clear}]
    set y0 [expr {$ey0 - $clear}]
    set x1 [expr {$ex1 + $clear}]
    set y1 [expr {$ey1 + $clear}]
    set ring {}
    if {$guard ne "none"} {
        set ring [ring_draw $guard $x0 $y0 $x1 $y1]
    }

    # dummy gates and rail regions tie to the ring on li, from each side of
    # the ring in to the innermost tie point of that half
    set ties [dict get $row ties]
    if {$ties ne ""} {
        set c [expr {[rule contact] / 2}]
        set axis [expr {[dict get $row width] / 2}]
        set ty [dict get $row tie_y]
        set left {}
        set right {}
        foreach x $ties {
            if {$x <= $axis} {lappend left $x} else {lappend right $x}
        }
        if {$left ne ""} {
            paint_rect li $x0 [expr {$ty - $c}] [tcl::mathfunc::max {*}$left] [expr {$ty + $c}]
        }
        if {$right ne ""} {
            paint_rect li [tcl::mathfunc::min {*}$right] [expr {$ty - $c}] $x1 [expr {$ty + $c}]
        }
    }

    # ports
    dict for {net rect} [dict get $row buses] {
        port_label $net m2 {*}$rect
    }
    dict for {net pads} [dict get $row gates] {
        port_label $net m1 {*}[lindex $pads 0]
    }
    if {$ring ne ""} {
        set pins [dict get $params pins]
        port_label [net_of $pins [lindex [dict get $params letters] 0] b] m1 {*}[dict get $ring label]
    }
    select top cell
    return $name
}

proc kindred::write_views {cell out} {
    load $cell -silent
    gds write [file normalize [file join $out gds $cell.gds]]
    # save renames the cell after its path, so it comes last
    save [file normalize [file join $out mag $cell]]
}
