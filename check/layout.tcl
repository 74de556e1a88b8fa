# Matched-group layout check, the geometry in plain Tcl on rectangles read
# from a flat .mag file. Coordinates are Magic internal units (5 nm).

namespace eval check {
    variable unit_nm 5
    # reach of the own ring from a dummy, internal units
    variable ring_reach 400
    # greatest centroid offset, grid units
    variable centroid_limit 1.0
    variable wells {nwell pwell dnwell}
    # the net of every floating piece in the Symmetry check; no label has
    # parentheses
    variable floating (floating)
    # internal units a lambda in sky130A, for files without magscale
    variable lambda 2
}

proc check::is_gate {type} {return [regexp {^(mv)?[np]mos(lvt|hvt)?$} $type]}
proc check::is_body {type} {return [expr {$type eq "xpolyres"}]}
proc check::is_tap {type} {return [regexp {^(mv)?[np]subdiff(cont)?$} $type]}
proc check::is_sd {type} {return [regexp {^(mv)?[np]diffc?$} $type]}
proc check::is_head {type} {return [expr {$type eq "xpolycontact"}]}

# Read a .mag file. Returns a dict: shapes {TYPE x0 y0 x1 y1 ...}, labels
# {NAME TYPE x0 y0 x1 y1 ...}, uses (count of subcells). Any line that is
# not understood stops the read.
proc check::read_mag {path} {
    variable lambda
    if {![file isfile $path]} {
        error "layout $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: line 1 is not 'magic'"
    }
    set shapes {}
    set labels {}
    set uses 0
    set scale $lambda
    set section ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} continue
        if {$ended} {
            error "$path: line $number follows << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {set ended 1}
            continue
        }
        set words [split [regsub -all {\s+} $line { }] { }]
        set word [lindex $words 0]
        switch -- $word {
            rect {
                if {[llength $words] != 5 || ![all_integers [lrange $words 1 4]]} {
                    error "$path: line $number: '$line' is not a rectangle"
                }
                lassign [lmap word [lrange $words 1 4] {expr {$word * $scale}}] x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} {
                    error "$path: line $number: empty rectangle"
                }
                if {$section in {"" labels properties}} {
                    error "$path: line $number: rectangle outside a layer section"
                }
                if {$section ne "checkpaint"} {
                    lappend shapes [list $section $x0 $y0 $x1 $y1]
                }
            }
            rlabel - flabel {
                set at [expr {$word eq "flabel" ? 3 : 2}]
                set box [lrange $words $at [expr {$at + 3}]]
                if {[llength $words] < $at + 6 || ![all_integers $box]} {
                    error "$path: line $number: '$line' is not a label"
                }
                lappend labels [list [lindex $words end] [lindex $words 1] \
                    {*}[lmap word $box {expr {$word * $scale}}]]
            }
            use {incr uses}
            magscale {
                lassign [lrange $words 1 2] n d
                if {[llength $words] != 3 || ![all_integers [list $n $d]] || $n < 1 || $d < 1
                        || ($lambda * $n) % $d} {
                    error "$path: line $number: '$line' is not a scale of the grid"
                }
                set scale [expr {$lambda * $n / $d}]
            }
            tech - timestamp - port - string - transform - box - array - parameters {}
            default {
                error "$path: line $number: '$line' is not understood"
            }
        }
    }
    if {!$ended} {
        error "$path: no << end >> line"
    }
    return [dict create shapes $shapes labels $labels uses $uses]
}

proc check::all_integers {words} {
    foreach word $words {
        if {![string is integer -strict $word]} {return 0}
    }
    return 1
}

# Regions are canonical lists of horizontal slabs {y0 y1 {x0 x1 ...}}, so
# that two equal regions give equal lists.
proc check::region {rects} {
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend ys $y0 $y1
    }
    set ys [lsort -integer -unique $ys]
    set rects [lsort -integer -index 1 $rects]
    set slabs {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]
        set yb [lindex $ys $k+1]
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 > $ya} break
            if {$y1 >= $yb} {lappend spans [list $x0 $x1]}
        }
        set merged [merge_spans $spans]
        if {$merged eq ""} continue
        if {[llength $slabs] && [lindex $slabs end 1] == $ya && [lindex $slabs end 2] eq $merged} {
            lset slabs end 1 $yb
        } else {
            lappend slabs [list $ya $yb $merged]
        }
    }
    return $slabs
}

proc check::merge_spans {spans} {
    set out {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $out] && $a <= [lindex $out end]} {
            lset out end [expr {max([lindex $out end], $b)}]
        } else {
            lappend out $a $b
        }
    }
    return $out
}

# Spans of a region's slab covering [ya, yb], or empty.
proc check::spans_at {region ya yb} {
    foreach slab $region {
        lassign $slab y0 y1 spans
        if {$y0 <= $ya && $y1 >= $yb} {return $spans}
        if {$y0 >= $yb} break
    }
    return {}
}

# Length of spans a not covered by spans b, and the first such x.
proc check::spans_minus {a b} {
    set length 0
    set first ""
    foreach {a0 a1} $a {
        set x $a0
        foreach {b0 b1} $b {
            if {$b1 <= $x} continue
            if {$b0 >= $a1} break
            if {$b0 > $x} {
                incr length [expr {$b0 - $x}]
                if {$first eq ""} {set first $x}
            }
            set x [expr {max($x, $b1)}]
            if {$x >= $a1} break
        }
        if {$x < $a1} {
            incr length [expr {$a1 - $x}]
            if {$first eq ""} {set first $x}
        }
    }
    return [list $length $first]
}

# Area of region a outside region b, and a point of it (or empty).
proc check::region_minus {a b} {
    set ys {}
    foreach slab [concat $a $b] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set area 0
    set point {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]
        set yb [lindex $ys $k+1]
        lassign [spans_minus [spans_at $a $ya $yb] [spans_at $b $ya $yb]] length first
        if {$length > 0} {
            incr area [expr {$length * ($yb - $ya)}]
            if {$point eq ""} {set point [list $first $ya]}
        }
    }
    return [list $area $point]
}

# The symmetry as a map of rectangles: mirror about x = sx/2, or rotation
# by 180 degrees about (sx/2, sy/2).
proc check::transform {symmetry sx sy rect} {
    lassign $rect x0 y0 x1 y1
    if {$symmetry eq "mirror"} {
        return [list [expr {$sx - $x1}] $y0 [expr {$sx - $x0}] $y1]
    }
    return [list [expr {$sx - $x1}] [expr {$sy - $y1}] [expr {$sx - $x0}] [expr {$sy - $y0}]]
}

proc check::clip {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box b0 c0 b1 c1
    set x0 [expr {max($x0, $b0)}]
    set y0 [expr {max($y0, $c0)}]
    set x1 [expr {min($x1, $b1)}]
    set y1 [expr {min($y1, $c1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {return {}}
    return [list $x0 $y0 $x1 $y1]
}

proc check::bbox {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$box eq ""} {
            set box $rect
            continue
        }
        lassign $box a b c d
        set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
            [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
    return $box
}

# Rectangles that overlap or share a length of edge. Corners alone do not join.
proc check::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# Connected pieces of a list of rectangles, as lists of indices.
proc check::pieces {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {lset parent $a $b}
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] $i
    }
    return [dict values $groups]
}

proc check::root {name i} {
    upvar 1 $name parent
    while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
    return $i
}

# Distance between two rectangles, in internal units.
proc check::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# Flood fill from a point (twice its coordinates) over a raster of the
# rectangles, cut at every rectangle edge. The fill steps diagonally as
# well, because two rectangles that touch only at a corner are not joined
# in Magic. Returns {closed HOLE_BOX} when the fill stays inside, with the
# box it covers, else {open {}}.
proc check::fill {rects px2 py2} {
    lassign [bbox $rects] bx0 by0 bx1 by1
    set xs [list [expr {$bx0 - 1}] [expr {$bx1 + 1}]]
    set ys [list [expr {$by0 - 1}] [expr {$by1 + 1}]]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    if {2 * [lindex $xs 0] >= $px2 || 2 * [lindex $xs end] <= $px2
            || 2 * [lindex $ys 0] >= $py2 || 2 * [lindex $ys end] <= $py2} {
        return {open {}}
    }

    # walls
    set wall [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        set cx2 [expr {[lindex $xs $i] + [lindex $xs $i+1]}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy2 [expr {[lindex $ys $j] + [lindex $ys $j+1]}]
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {2 * $x0 < $cx2 && $cx2 < 2 * $x1 && 2 * $y0 < $cy2 && $cy2 < 2 * $y1} {
                    dict set wall $i,$j 1
                    break
                }
            }
        }
    }

    # start cell, the one above and to the right of a point on an edge
    set i0 0
    while {2 * [lindex $xs $i0+1] <= $px2} {incr i0}
    set j0 0
    while {2 * [lindex $ys $j0+1] <= $py2} {incr j0}
    if {[dict exists $wall $i0,$j0]} {
        return {open {}}
    }
    set seen [dict create $i0,$j0 1]
    set queue [list [list $i0 $j0]]
    set box [list $i0 $j0 $i0 $j0]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return {open {}}
        }
        lassign $box a b c d
        set box [list [expr {min($a, $i)}] [expr {min($b, $j)}] [expr {max($c, $i)}] [expr {max($d, $j)}]]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $seen $key] || [dict exists $wall $key]} continue
            dict set seen $key 1
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    lassign $box a b c d
    return [list closed [list [lindex $xs $a] [lindex $ys $b] [lindex $xs $c+1] [lindex $ys $d+1]]]
}

# The worst of a list of {value name}, the greatest value, the first named
# on a tie.
proc check::worst {items} {
    set best {}
    foreach item $items {
        if {$best eq "" || [lindex $item 0] > [lindex $best 0]} {
            set best $item
        }
    }
    return $best
}

# The nearest of a list of {value name}, the least value, the first on a tie.
proc check::nearest {items} {
    set best {}
    foreach item $items {
        if {$best eq "" || [lindex $item 0] < [lindex $best 0]} {
            set best $item
        }
    }
    return $best
}

proc check::um {units} {
    variable unit_nm
    return [format %.3f [expr {$units * $unit_nm / 1000.0}]]
}

proc check::um2 {units} {
    variable unit_nm
    return [format %.6f [expr {$units * $unit_nm * $unit_nm / 1.0e6}]]
}

# Fingers: connected gate or resistor-body pieces, each with its box, area,
# twice its area-weighted centre, its gate net and the nets of the
# diffusion or heads it touches. shapes holds {TYPE RECT NET}.
proc check::fingers {shapes} {
    set bodies {}
    set sides {}
    foreach shape $shapes {
        lassign $shape type rect net
        if {[is_gate $type] || [is_body $type]} {
            lappend bodies $shape
        } elseif {[is_sd $type] || [is_head $type]} {
            lappend sides $shape
        }
    }
    set fingers {}
    foreach piece [pieces [lmap shape $bodies {lindex $shape 1}]] {
        set rects {}
        set area 0
        set sx 0
        set sy 0
        set gates {}
        set types {}
        foreach index $piece {
            lassign [lindex $bodies $index] type rect net
            lassign $rect x0 y0 x1 y1
            set a [expr {($x1 - $x0) * ($y1 - $y0)}]
            incr area $a
            set sx [expr {$sx + $a * ($x0 + $x1)}]
            set sy [expr {$sy + $a * ($y0 + $y1)}]
            lappend rects $rect
            lappend gates $net
            lappend types $type
        }
        set types [lsort -unique $types]
        set box [bbox $rects]
        set terminals {}
        set unit $box
        foreach side $sides {
            lassign $side type rect net
            if {[is_body [lindex $types 0]] != [is_head $type]} continue
            foreach r $rects {
                if {[touch $r $rect]} {
                    lappend terminals $net
                    set unit [bbox [list $unit $rect]]
                    break
                }
            }
        }
        set kind [expr {[is_body [lindex $types 0]] ? "res" : "mos"}]
        lappend fingers [dict create kind $kind types $types box $box unit $unit \
            area $area cx2 [expr {double($sx) / $area}] cy2 [expr {double($sy) / $area}] \
            gate [lsort -unique $gates] terminals [lsort -unique $terminals]]
    }
    return $fingers
}

# Which device letter a finger is, from its nets and the cell's pins:
# a letter, "dummy" (on the rail and no letter), or "unknown".
proc check::identify {finger letters pins rail} {
    set gate [dict get $finger gate]
    set terminals [dict get $finger terminals]
    foreach letter $letters {
        if {[dict get $finger kind] eq "res"} {
            set want [lsort -unique [list [pin $pins $letter r0] [pin $pins $letter r1]]]
            if {$terminals eq $want} {return $letter}
        } else {
            set want [lsort -unique [list [pin $pins $letter d] [pin $pins $letter s]]]
            if {$gate eq [list [pin $pins $letter g]] && $terminals eq $want} {return $letter}
        }
    }
    if {[dict get $finger kind] eq "res"} {
        if {$terminals eq [list $rail]} {return dummy}
    } elseif {$gate eq [list $rail]} {
        return dummy
    }
    return unknown
}

proc check::pin {pins letter terminal} {
    foreach key [list $letter.$terminal $terminal] {
        if {[dict exists $pins $key]} {return [dict get $pins $key]}
    }
    return ""
}

# Rows: fingers whose boxes share a height band, top row first, each
# sorted left to right. Returns lists of finger indices.
proc check::rows {fingers} {
    set bands {}
    set index 0
    foreach finger $fingers {
        lassign [dict get $finger box] x0 y0 x1 y1
        set placed 0
        for {set k 0} {$k < [llength $bands]} {incr k} {
            lassign [lindex $bands $k] b0 b1 members
            if {$y0 < $b1 && $y1 > $b0} {
                lset bands $k [list [expr {min($b0, $y0)}] [expr {max($b1, $y1)}] [concat $members $index]]
                set placed 1
                break
            }
        }
        if {!$placed} {lappend bands [list $y0 $y1 [list $index]]}
        incr index
    }
    set rows {}
    foreach band [lsort -integer -decreasing -index 1 $bands] {
        set members [lindex $band 2]
        set keyed [lmap m $members {list [lindex [dict get [lindex $fingers $m] box] 0] $m}]
        lappend rows [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
    }
    return $rows
}

# The four lines of one group: {CHECK PASS|FAIL TEXT} each. shapes holds
# {TYPE RECT NET}, and each finger carries a letter. Where the pattern's
# row count is given, a row whose fingers are none of the group's devices
# (a row cut off from its nets) fails the dummy line.
proc check::group {letters symmetry dummies shapes fingers {pattern_rows {}}} {
    variable floating
    variable ring_reach
    variable centroid_limit
    variable wells
    variable unit_nm

    set rows [rows $fingers]
    set mine {}
    foreach row $rows {
        foreach index $row {
            if {[dict get [lindex $fingers $index] letter] in $letters} {
                lappend mine $row
                break
            }
        }
    }
    set present [lsort -unique [lmap finger $fingers {dict get $finger letter}]]
    foreach letter $letters {
        if {$letter ni $present} {
            set why "cannot run: the layout holds no finger of device $letter"
            return [lmap name {Ring Symmetry Centroid Dummies} {list $name FAIL $why}]
        }
    }
    # the centre is that of the rows' fingers less the dummies, so that a
    # missing dummy shows as an asymmetry rather than moving the axis
    set members [concat {*}$mine]
    set devices {}
    foreach m $members {
        set finger [lindex $fingers $m]
        if {[dict get $finger letter] ne "dummy"} {lappend devices [dict get $finger box]}
    }
    lassign [bbox $devices] gx0 gy0 gx1 gy1
    set sx [expr {$gx0 + $gx1}]
    set sy [expr {$gy0 + $gy1}]
    set lines {}

    # ring
    set near {}
    foreach m $members {
        set finger [lindex $fingers $m]
        if {[dict get $finger letter] eq "dummy"} {lappend near [dict get $finger unit]}
    }
    if {$near eq ""} {
        set near [lmap m $members {dict get [lindex $fingers $m] unit}]
    }
    set taps {}
    foreach shape $shapes {
        if {[is_tap [lindex $shape 0]]} {lappend taps [lindex $shape 1]}
    }
    set candidates {}
    foreach piece [pieces $taps] {
        set rects [lmap index $piece {lindex $taps $index}]
        set gap Inf
        foreach unit $near {
            foreach rect $rects {
                set gap [expr {min($gap, [distance $unit $rect])}]
            }
        }
        lappend candidates [list $gap $rects]
    }
    # the nearest piece within reach that closes round the centre, so that
    # a tap strip nearer than the ring does not hide it
    set own [nearest $candidates]
    set hole {}
    set closed {}
    foreach candidate [lsort -real -index 0 $candidates] {
        if {[lindex $candidate 0] > $ring_reach} break
        lassign [fill [lindex $candidate 1] $sx $sy] state box
        if {$state eq "closed"} {
            set closed $candidate
            set hole $box
            break
        }
    }
    if {$own eq ""} {
        lappend lines {Ring FAIL "no tap diffusion in the layout"}
    } elseif {[lindex $own 0] > $ring_reach} {
        lappend lines [list Ring FAIL "no ring within [um $ring_reach] um of the dummies,\
            the nearest tap is [um [lindex $own 0]] um away"]
    } elseif {$closed ne ""} {
        lappend lines [list Ring PASS "closed, [um [lindex $closed 0]] um from the dummies"]
    } else {
        lappend lines [list Ring FAIL "open, the fill from the centre leaves the ring\
            [um [lindex $own 0]] um from the dummies"]
    }

    # symmetry: every shape inside the ring, and every shape of the group's
    # own nets wherever it lies in the cell
    set own {}
    foreach finger $fingers {
        if {[dict get $finger letter] ni $letters} continue
        foreach net [concat [dict get $finger gate] [dict get $finger terminals]] {
            if {$net ne "body" && $net ni $own} {lappend own $net}
        }
    }
    if {$hole eq ""} {
        lappend lines [list Symmetry FAIL "cannot run: no closed own ring bounds the group"]
    } else {
        set box [clip $hole [transform $symmetry $sx $sy $hole]]
        # a piece with no label that reaches no device floats, and its image
        # must land on a floating piece of its layer
        set reached {}
        foreach finger $fingers {
            lappend reached {*}[dict get $finger gate] {*}[dict get $finger terminals]
        }
        set keyed [dict create]
        foreach shape $shapes {
            lassign $shape type rect net
            if {$type in $wells} continue
            if {[string match #* $net] && $net ni $reached} {
                set net $floating
            }
            set piece [expr {$net in $own ? $rect : [clip $rect $box]}]
            if {$piece ne ""} {dict lappend keyed [list $type $net] $piece}
        }
        set off 0
        set first {}
        dict for {key rects} $keyed {
            set image [region [lmap rect $rects {transform $symmetry $sx $sy $rect}]]
            lassign [region_minus $image [region $rects]] area point
            if {$area > 0} {
                incr off $area
                if {$first eq ""} {set first [list {*}$key $point]}
            }
        }
        if {$off == 0} {
            lappend lines [list Symmetry PASS "$symmetry, [um2 0] um2 off"]
        } else {
            # the shape whose image is missing, and whether a shape of any
            # net covers the grid square where its image lands
            lassign $first type net point
            lassign [transform $symmetry $sx $sy [list {*}$point {*}$point]] px py
            lassign $point qx qy
            set where no
            foreach shape $shapes {
                lassign $shape t rect
                lassign $rect x0 y0 x1 y1
                if {$t eq $type && $x0 <= $qx && $qx < $x1 && $y0 <= $qy && $qy < $y1} {
                    set where "another net's"
                    break
                }
            }
            lassign $box bx0 by0 bx1 by1
            set side [expr {$bx0 <= $px && $px <= $bx1 && $by0 <= $py && $py <= $by1 ? "" : " outside the ring"}]
            set what [expr {$net eq $floating ? "floating $type" : "$type of $net"}]
            lappend lines [list Symmetry FAIL "$symmetry, [um2 $off] um2 off, first $what$side\
                at ([um $px], [um $py]) um lands on $where $type"]
        }
    }

    # centroid
    set offsets {}
    foreach letter $letters {
        set area 0.0
        set cx 0.0
        set cy 0.0
        foreach finger $fingers {
            if {[dict get $finger letter] ne $letter} continue
            set a [dict get $finger area]
            set area [expr {$area + $a}]
            set cx [expr {$cx + $a * [dict get $finger cx2]}]
            set cy [expr {$cy + $a * [dict get $finger cy2]}]
        }
        lappend offsets [list [expr {hypot($cx / $area - $sx, $cy / $area - $sy) / 2.0}] $letter]
    }
    lassign [worst $offsets] value letter
    set text "worst $letter at [format %.2f [expr {$value * $unit_nm}]] nm from the centre"
    lappend lines [list Centroid [expr {$value <= $centroid_limit + 1e-9 ? "PASS" : "FAIL"}] $text]

    # dummies
    set problem {}
    set number 0
    foreach row $mine {
        incr number
        set kinds [lmap m $row {dict get [lindex $fingers $m] letter}]
        set unknown [lsearch -exact $kinds unknown]
        if {$unknown >= 0} {
            lassign [dict get [lindex $fingers [lindex $row $unknown]] box] x0 y0
            set problem "row $number: the finger at ([um $x0], [um $y0]) um is no device\
                and not on the rail"
            break
        }
        foreach end {left right} list [list $kinds [lreverse $kinds]] {
            set count 0
            foreach kind $list {
                if {$kind ne "dummy"} break
                incr count
            }
            if {$count != $dummies} {
                set problem "row $number $end end has $count, $dummies expected"
                break
            }
        }
        if {$problem ne ""} break
    }
    if {$problem eq "" && $pattern_rows ne "" && [llength $mine] != $pattern_rows} {
        set problem "[llength $mine] rows hold the group's devices, the pattern has $pattern_rows"
    }
    if {$problem eq ""} {
        lappend lines [list Dummies PASS "$dummies at both ends of [llength $mine] rows"]
    } else {
        lappend lines [list Dummies FAIL $problem]
    }
    return $lines
}
