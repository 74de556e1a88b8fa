# Cell parameter validation, without Magic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kindred

set cases [file join $root tests cases]
set base [kindred::read_cell [file join $root cells diff_pair_interdigitated.tcl]]

# Returns ok, the key of a refusal, or the raw error when it is not a
# KINDRED error whose message starts with its key.
proc verdict {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return ok
    }
    set code [dict get $options -errorcode]
    lassign $code domain key
    if {$domain eq "KINDRED" && [string match "$key: *" $message]} {
        return $key
    }
    return [list $code $message]
}

# The message of a refusal, or ok
proc message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return ok
    }
    return $message
}

proc changed {changes {primitive diff_pair}} {
    set params [dict merge $::base $changes]
    verdict {
        kindred::${primitive}_check \
            [kindred::validate $params [kindred::${primitive}_defaults] "" 0 $primitive]
    }
}

test validator-base {the interdigitated pair cell is accepted} -body {
    changed {}
} -result ok

# Bad value for every key
foreach {case changes key} {
    name        {name 2pair}                      name
    primitive   {primitive mirror}                primitive
    device      {device nmos}                     device
    resistor    {device res_xhigh_po w 0.69 l 1}  device
    kit         {kit nokit}                       kit
    w           {w wide}                          w
    l           {l long}                          l
    fingers     {fingers 1.5}                     fingers
    multiplier  {multiplier two}                  multiplier
    dummies     {dummies one}                     dummies
    pattern     {pattern abba}                    pattern
    guard       {guard nwell}                     guard
    pins        {pins A.d}                        pins
    groups      {groups pair}                     groups
    unknown     {spacing 0.5}                     spacing
} {
    test validator-bad-$case "refused: $changes" -body [list changed $changes] -result $key
}

# Limits, each just past and at the limit
set pfet {device pfet_01v8 guard ntap
    pins {A.d outp A.g inp B.d outn B.g inn s tail b vdd}}
set single {primitive guard_ring multiplier 1 pattern A pins {A.d d A.g g A.s s b vss} groups {}}
set wide [string repeat ABBA 16]

foreach {case changes primitive result} [list \
    w-min-nfet_01v8         {w 0.415}                          diff_pair w \
    w-at-min-nfet_01v8      {w 0.42}                           diff_pair ok \
    w-min-nfet_01v8_lvt     {device nfet_01v8_lvt w 0.415}     diff_pair w \
    w-at-min-nfet_01v8_lvt  {device nfet_01v8_lvt w 0.42}      diff_pair ok \
    w-min-pfet_01v8         [dict merge $pfet {w 0.415}]       diff_pair w \
    w-at-min-pfet_01v8      [dict merge $pfet {w 0.42}]        diff_pair ok \
    w-max                   {w 100.005}                        diff_pair w \
    w-at-max                {w 100}                            diff_pair ok \
    l-min                   {l 0.145}                          diff_pair l \
    l-at-min                {l 0.15}                           diff_pair ok \
    l-max                   {l 20.005}                         diff_pair l \
    l-at-max                {l 20}                             diff_pair ok \
    fingers-min             {fingers 0}                        diff_pair fingers \
    fingers-at-min          {fingers 1}                        diff_pair ok \
    fingers-max             {fingers 65}                       diff_pair fingers \
    fingers-at-max          {fingers 64}                       diff_pair ok \
    multiplier-min          [dict merge $single {multiplier 0}] guard_ring multiplier \
    multiplier-at-min       $single                            guard_ring ok \
    multiplier-max          [list multiplier 33 pattern $wide] diff_pair multiplier \
    multiplier-at-max       [list multiplier 32 pattern $wide] diff_pair ok \
    dummies-min             {dummies -1}                       diff_pair dummies \
    dummies-at-min          {dummies 0}                        diff_pair ok \
    dummies-max             {dummies 5}                        diff_pair dummies \
    dummies-at-max          {dummies 4}                        diff_pair ok \
] {
    test validator-$case "$primitive with $changes" \
        -body [list changed $changes $primitive] -result $result
}

# Layout rules
test validator-off-grid {a width off the 5 nm grid} -body {
    changed {w 2.002}
} -result w

test validator-empty-kit {an empty kit is refused like any other} -body {
    changed {kit {}}
} -result kit

test validator-nokit-argument {the kit passed to validate must be sky130A} -body {
    verdict {kindred::validate $::base [kindred::diff_pair_defaults] nokit}
} -result kit

test validator-not-centroid {ABAB puts the centroids one pitch apart} -body {
    changed {pattern ABAB}
} -result pattern

test validator-centroid {ABBAABBA with four units a device} -body {
    changed {pattern ABBAABBA multiplier 4}
} -result ok

test validator-neighbour-nets {A and B with separate sources cannot share a region} -body {
    changed {pins {A.d outp A.g inp A.s sa B.d outn B.g inn B.s sb b vss}}
} -result pattern

test validator-unused-pin {pins names C, which ABBA does not use} -body {
    changed {pins {A.d outp A.g inp B.d outn B.g inn C.d outc s tail b vss}}
} -result pins

test validator-ntap-nfet {an ntap ring cannot tie an nfet body} -body {
    changed {guard ntap}
} -result guard

test validator-ptap-pfet {a pfet needs an ntap ring} -body {
    changed [dict merge $pfet {guard ptap}]
} -result guard

test validator-dummies-no-ring {end dummies tie to the ring, so guard none refuses them} -body {
    changed {guard none}
} -result dummies

test validator-no-ring-no-dummies {guard none with dummies 0 and no groups is accepted} -body {
    changed {guard none dummies 0 groups {}}
} -result ok

test validator-no-ring-groups {guard none with a group is refused, the layout check needs its ring} -body {
    message {kindred::validate [dict merge $::base {guard none dummies 0}] [kindred::diff_pair_defaults]}
} -result {groups: guard none leaves pair without the ring that the layout check measures a group against, so it needs groups {} or a ptap or ntap ring}

# Patterns in several rows
test validator-rotation {AB over BA is common-centroid and drawn by rotation} -body {
    dict get [kindred::validate [dict merge $::base {pattern {AB BA}}] \
        [kindred::diff_pair_defaults]] symmetry
} -result rotation

test validator-two-row-mirror {ABBA over BAAB reads the same both ways and is mirrored} -body {
    dict get [kindred::validate [dict merge $::base {pattern {ABBA BAAB} multiplier 4}] \
        [kindred::diff_pair_defaults]] symmetry
} -result mirror

test validator-two-row-centroid {AB over AB puts A and B half a unit off the axis} -body {
    changed {pattern {AB AB}}
} -result pattern

test validator-two-row-shared {AA over BB centres each device, but not on one point} -body {
    changed {pattern {AA BB}}
} -result pattern

test validator-no-symmetry {AB BA BA AB is common-centroid, but neither mirror nor rotation maps it} -body {
    changed {pattern {AB BA BA AB} multiplier 4}
} -result pattern

test validator-shared-order {the shared-centroid check reads both orders} -body {
    list [verdict {kindred::check_shared_centroid {centroids {A {0 0} B {0 1}}} {A B}}] \
        [verdict {kindred::check_shared_centroid {centroids {A {0 1} B {0 0}}} {A B}}]
} -result {pattern pattern}

test validator-rotation-odd-rows {AB BAAB BA turns only about an upright middle row} -body {
    message {kindred::validate [dict merge $::base {pattern {AB BAAB BA} multiplier 4}] \
        [kindred::diff_pair_defaults]}
} -match glob -result {pattern: * even count of rows}

# A mirrored row of an odd count of units needs units of an even count of
# fingers, or its middle unit cannot map onto itself.
foreach {case changes result} {
    centre-one-finger   {pattern {B AA B} fingers 1}  pattern
    centre-two-fingers  {pattern {B AA B} fingers 2}  ok
    centre-three        {pattern {B AA B} fingers 3}  pattern
} {
    test validator-$case "$changes" -body [list changed $changes] -result $result
}

# The ring test cell in one row: an odd count of odd-finger units has a
# middle unit that cannot mirror onto itself, and the refusal says so
set ring [kindred::read_cell [file join $root cells guard_ring_ptap.tcl]]
foreach {case changes result} {
    ring-three-one-finger    {multiplier 3 pattern AAA fingers 1}  {pattern: row AAA has an odd count of units*middle unit cannot mirror onto itself}
    ring-three-three-fingers {multiplier 3 pattern AAA fingers 3}  {pattern: row AAA has an odd count of units*middle unit cannot mirror onto itself}
    ring-two-one-finger      {multiplier 2 pattern AA fingers 1}   ok
    ring-two-three-fingers   {multiplier 2 pattern AA fingers 3}   ok
} {
    test validator-$case "ring test cell with $changes" -body {
        message {kindred::guard_ring_check [kindred::validate [dict merge $::ring $changes] \
            [kindred::guard_ring_defaults]]}
    } -match glob -result $result
}

# Rows of a rotated pattern may differ in width. With l an odd count of
# grid steps and one-finger units, AB is an odd count of steps narrower than
# AAB and cannot be centred on the grid; at l 0.15 it can.
foreach {case l result} {
    width-parity     0.155 pattern
    width-parity-ok  0.15  ok
} {
    test validator-$case "AAB ABB AB BA BBA BAA, one finger, l $l" -body [list \
        changed [list pattern {AAB ABB AB BA BBA BAA} multiplier 8 fingers 1 l $l]] \
        -result $result
}

test validator-width-parity-message {the width refusal names the narrow row} -body {
    message {kindred::validate [dict merge $::base {pattern {AAB ABB AB BA BBA BAA}
        multiplier 8 fingers 1 l 0.155}] [kindred::diff_pair_defaults]}
} -match glob -result {pattern: row AB is an odd number of grid steps narrower*}

test validator-one-body {a second body net is refused} -body {
    changed {pins {A.d outp A.g inp B.d outn B.g inn s tail A.b vss B.b sub}}
} -result pins

test validator-pair-unequal {a pair of two B units for every A unit} -body {
    changed {pattern BABBAB multiplier {A 2 B 4}}
} -result multiplier

# Unit counts a device
foreach {case multiplier result} [list \
    dict             {A 2 B 2}              ok \
    dict-missing     {A 2}                  multiplier \
    dict-unused      {A 2 B 2 C 2}          multiplier \
    dict-odd         {A 2 B}                multiplier \
    dict-twice       {A 9 A 2 B 2}          multiplier \
    dict-unequal     {A 2 B 3}              multiplier \
] {
    test validator-multiplier-$case "multiplier $multiplier" \
        -body [list changed [list multiplier $multiplier]] -result $result
}

# A count out of range is refused for its range, before the pattern is
# counted, so the message is checked
foreach {case multiplier pattern result} [list \
    dict-min     {A 0 B 2}     ABBA  {multiplier: 0 is outside 1 to 32} \
    dict-max     {A 33 B 33}   $wide {multiplier: 33 is outside 1 to 32} \
    dict-at-max  {A 32 B 32}   $wide ok \
    dict-word    {A two B 2}   ABBA  {multiplier: 'two' is not an integer} \
] {
    test validator-multiplier-$case "multiplier $multiplier" -body [list message [list \
        kindred::validate [dict merge $::base [list multiplier $multiplier pattern $pattern]] \
        [kindred::diff_pair_defaults]]] -result $result
}

# Mirrors
set simple [kindred::read_cell [file join $root cells mirror_simple.tcl]]
set cascode [kindred::read_cell [file join $root cells mirror_cascode.tcl]]

proc mirror {base changes} {
    set params [dict merge $base $changes]
    verdict {kindred::mirror_check [kindred::validate $params [kindred::mirror_defaults] "" 1 mirror]}
}

test validator-mirror-simple {the 1:2 mirror cell is accepted} -body {
    mirror $simple {}
} -result ok

test validator-mirror-cascode {the cascoded mirror cell is accepted} -body {
    mirror $cascode {}
} -result ok

test validator-mirror-third-letter {a third letter is refused by the mirror's own letter check} -body {
    message {kindred::mirror_check [kindred::validate [dict merge $::simple \
        {pattern ORREERRO multiplier {R 4 O 2 E 2}}] [kindred::mirror_defaults] "" 1 mirror]}
} -result {pattern: a mirror uses R and O, with C and K for a cascode, not E O R}

foreach {case base changes key} [list \
    ratio-pattern   $simple  {multiplier {R 2 O 2}}                                multiplier \
    ratio-centroid  $simple  {multiplier {R 1 O 3} pattern OROO}                   pattern \
    ratio-one       $simple  {multiplier 2 pattern ORRO}                           ok \
    centre-unit     $simple  {multiplier {R 1 O 2} pattern ORO fingers 1}          pattern \
    centre-two      $simple  {multiplier {R 1 O 2} pattern ORO fingers 2}          ok \
    letters         $simple  {pattern {ABBA} multiplier 2 pins {A.d a B.d b g a s src b vss} groups {}} pattern \
    resistor        $simple  {device res_xhigh_po w 0.69 l 1}                      device \
    primitive       $simple  {primitive diff_pair}                                 primitive \
    no-diode        $simple  {pins {R.d ref O.d out g bias s src b vss}}           pins \
    one-drain       $simple  {pins {d ref g ref s src b vss}}                      pins \
    two-gates       $simple  {pins {R.d ref R.g ref O.d out O.g gate s src b vss}} pins \
    two-sources     $simple  {pins {R.d ref O.d out g ref R.s src O.s src2 b vss}} pins \
    rows            $cascode {pattern {KCCK ORRO KCCK} multiplier {C 4 K 4 R 2 O 2}} pattern \
    upside-down     $cascode {pattern {ORRO KCCK}}                                 pattern \
    cascode-units   $cascode {pattern {KCCK OROORO} multiplier {C 2 K 2 R 2 O 4}}  multiplier \
    cascode-off     $cascode {pattern {KKCC ORRO}}                                 pattern \
    bias-is-gate    $cascode {pins {R.d nr O.d no R.g ref O.g ref C.d ref C.g ref C.s nr K.d out K.g ref K.s no s src b vdd}} pins \
    two-biases      $cascode {pins {R.d nr O.d no R.g ref O.g ref C.d ref C.g bias C.s nr K.d out K.g bias2 K.s no s src b vdd}} pins \
    not-stacked     $cascode {pins {R.d nr O.d no R.g ref O.g ref C.d ref C.g bias C.s no K.d out K.g bias K.s nr s src b vdd}} pins \
    input           $cascode {pins {R.d nr O.d no R.g ref O.g ref C.d in C.g bias C.s nr K.d out K.g bias K.s no s src b vdd}} pins \
] {
    test validator-mirror-$case "mirror with $changes" \
        -body [list mirror $base $changes] -result $key
}

# Cross-quads
set quad [kindred::read_cell [file join $root cells cross_quad.tcl]]
set gilbert {A.d outp C.d outp B.d outn D.d outn A.g inp D.g inp B.g inn C.g inn
    A.s nsa B.s nsa C.s nsb D.s nsb b vss}

proc quad {changes} {
    set params [dict merge $::quad $changes]
    verdict {kindred::cross_quad_check [kindred::validate $params [kindred::cross_quad_defaults] "" 0 cross_quad]}
}

proc quad_message {changes} {
    set params [dict merge $::quad $changes]
    message {kindred::cross_quad_check [kindred::validate $params [kindred::cross_quad_defaults] "" 0 cross_quad]}
}

test validator-quad {the cross-quad cell is accepted} -body {
    quad {}
} -result ok

test validator-quad-fifth-letter {a fifth letter is refused by the quad's own letter check} -body {
    quad_message {pattern {ABBA DCCD EE CDDC BAAB} multiplier {A 4 B 4 C 4 D 4 E 2}}
} -result {pattern: a cross-quad uses exactly the devices A, B, C and D, not A B C D E}

# Crossed sources are refused by the region rule, because A and B share a
# source region.
set drains {A.d da B.d db C.d dc D.d dd}
set crossed {A.g inp D.g inp B.g inn C.g inn}
set sources {A.s sa B.s sa C.s sb D.s sb b vss}
foreach {case changes key} [list \
    gilbert          [list pins $gilbert]                                       ok \
    rotation         {pattern {AB DC CD BA} multiplier 2}                       ok \
    w-min-lvt        {w 0.415}                                                  w \
    w-at-min-lvt     {w 0.42}                                                   ok \
    l-min            {l 0.145}                                                  l \
    l-at-min         {l 0.15}                                                   ok \
    resistor         {device res_xhigh_po w 0.69 l 1}                           device \
    primitive        {primitive quad}                                           primitive \
    letters          {pattern {ABBA BAAB} pins {A.d da B.d db A.g inp B.g inn s sa b vss} groups {}} pattern \
    unequal          {pattern {ABBA DCD DCD BAAB} multiplier {A 4 B 4 C 2 D 4}} multiplier \
    rows-apart       {pattern {ABBA BAAB DCCD CDDC}}                            pattern \
    shared-region    {pattern {ACCA DBBD BDDB CAAC}}                            pattern \
    gates-uncrossed  [list pins [concat $drains {A.g inp C.g inp B.g inn D.g inn} $sources]] pins \
    gates-one        [list pins [concat $drains {g in} $sources]]               pins \
    sources-crossed  [list pins [concat $drains $crossed {A.s sa C.s sa B.s sb D.s sb b vss}]] pattern \
    sources-one      [list pins [concat $drains $crossed {s tail b vss}]]       pins \
    drains-pair      [list pins [concat {A.d da B.d da C.d dc D.d dd} $crossed $sources]] pins \
    drains-same-gate [list pins [concat {A.d da B.d db C.d dc D.d da} $crossed $sources]] pins \
    drain-on-source  [list pins [concat {A.d sb B.d db C.d dc D.d dd} $crossed $sources]] pins \
    drain-on-gate    [list pins [concat {A.d inn B.d db C.d dc D.d dd} $crossed $sources]] pins \
    gate-on-source   [list pins [concat $drains {A.g sa D.g sa B.g inn C.g inn} $sources]] pins \
    drain-on-body    [list pins [concat {A.d vss B.d db C.d dc D.d dd} $crossed $sources]] pins \
    gate-on-body     [list pins [concat $drains {A.g vss D.g vss B.g inn C.g inn} $sources]] pins \
] {
    test validator-quad-$case "cross-quad with $changes" -body [list quad $changes] -result $key
}

# With one-finger units and the drains of A and C joined, A can share a
# drain region with C, so the pattern passes the region rule and only the
# one-pair-a-row rule refuses it.
test validator-quad-neighbour {a unit of one pair beside a unit of the other} -body {
    quad_message [list pattern {ACCA DBBD BDDB CAAC} fingers 1 pins $gilbert]
} -match glob -result {pattern: row ACCA puts A beside C, *}

test validator-quad-neighbour-other {the same rule with the second pair first} -body {
    quad_message [list pattern {DBBD ACCA CAAC BDDB} fingers 1 pins $gilbert]
} -match glob -result {pattern: row DBBD puts D beside B, *}

# Resistor arrays
set resistors [kindred::read_cell [file join $root cells resistor_array.tcl]]

proc resistors {changes} {
    set params [dict merge $::resistors $changes]
    verdict {kindred::resistor_array_check \
        [kindred::validate $params [kindred::resistor_array_defaults] "" 0 resistor_array]}
}

test validator-resistors {the resistor array cell is accepted} -body {
    resistors {}
} -result ok

foreach {case changes key} {
    width-kit       {w 1.4}                                                  w
    width-min       {w 0.345}                                                w
    width-at-min    {w 0.35}                                                 ok
    width-max       {w 5.735}                                                w
    width-at-max    {w 5.73}                                                 ok
    l-min           {l 0.505}                                                l
    l-at-min        {l 0.51}                                                 ok
    l-max           {l 100.005}                                              l
    l-at-max        {l 100}                                                  ok
    fingers         {fingers 2}                                              fingers
    ntap            {guard ntap}                                             guard
    no-ring         {guard none dummies 0 groups {}}                         ok
    no-ring-group   {guard none dummies 0}                                   groups
    transistor      {device nfet_01v8 w 1 l 1}                               device
    primitive       {primitive resistors}                                    primitive
    mos-primitive   {primitive mirror}                                       device
    one-resistor    {pattern AA multiplier 2 pins {r0 a r1 b b vss} groups {}} pattern
    not-centroid    {pattern ABAB}                                           pattern
    rotation        {pattern {AB BA}}                                        ok
    three           {pattern ABCCBA pins {A.r0 a0 B.r0 b0 C.r0 c0 r1 vdd b vss} groups {}} ok
    shorted         {pins {A.r0 a0 A.r1 a0 B.r0 b0 B.r1 b1 b vss}}            pins
    series          {pins {A.r0 a0 A.r1 mid B.r0 mid B.r1 b1 b vss}}          pins
    series-r1       {pins {A.r0 vdd A.r1 mid B.r0 vss B.r1 mid b vss}}        ok
    parallel        {pins {r0 top r1 bottom b vss}}                          ok
    mos-terminal    {pins {A.d a0 A.s a1 B.r0 b0 B.r1 b1 b vss}}              pins
    missing-end     {pins {A.r0 a0 B.r0 b0 B.r1 b1 b vss}}                    pins
} {
    test validator-resistors-$case "resistor array with $changes" \
        -body [list resistors $changes] -result $key
}

test validator-resistors-width-message {the width refusal lists the kit's widths} -body {
    message {kindred::validate [dict merge $::resistors {w 1.4}] [kindred::resistor_array_defaults]}
} -result {w: 1.4 um is not a width of res_xhigh_po (0.35 0.69 1.41 2.85 5.73 um)}

# Dict files
test validator-file-missing {a cell dict that does not exist} -body {
    verdict {kindred::read_cell [file join $::cases no_such_cell.tcl]}
} -result file

test validator-file-brace {a cell dict with an unbalanced brace} -body {
    verdict {kindred::read_cell [file join $::cases garbled_brace.tcl]}
} -result file

test validator-file-odd {a cell dict with an odd word count} -body {
    verdict {kindred::read_cell [file join $::cases garbled_odd.tcl]}
} -result file

test validator-file-nokit {the nokit dict file reads but is refused} -body {
    verdict {
        kindred::validate [kindred::read_cell [file join $::cases kit_nokit.tcl]] \
            [kindred::diff_pair_defaults]
    }
} -result kit

cleanupTests
