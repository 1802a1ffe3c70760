# devices: name, kind, total width, length, fingers, drain, gate, source (um)
set devices {
    MCLK1P      pmos 1    0.13 1 clock_bar      CLK            VDD
    MCLK1N      nmos 0.5  0.13 1 clock_bar      CLK            VSS
    MCLK2P      pmos 2    0.13 1 clock_buffered clock_bar      VDD
    MCLK2N      nmos 1    0.13 1 clock_buffered clock_bar      VSS
    MWAKE1P     pmos 2    0.13 1 wake_bar       WAKE           VDD
    MWAKE1N     nmos 1    0.13 1 wake_bar       WAKE           VSS
    MWAKE2P     pmos 2    0.13 1 wake_buffered  wake_bar       VDD
    MWAKE2N     nmos 1    0.13 1 wake_buffered  wake_bar       VSS
    MLATCH1P    pmos 2    0.13 1 latch_bar      LATCH          VDD
    MLATCH1N    nmos 1    0.13 1 latch_bar      LATCH          VSS
    MA_INP      pmos 28   0.36 8 preamp_n       INP            source_a
    MA_REFP     pmos 28   0.36 8 preamp_p       REFP           source_a
    MB_INN      pmos 28   0.36 8 preamp_p       INN            source_b
    MB_REFN     pmos 28   0.36 8 preamp_n       REFN           source_b
    MTAIL_A     pmos 8.6  0.5  2 tail_a         VBP            VDD
    MSWITCH_A   pmos 5    0.13 1 source_a       wake_bar       tail_a
    MSTANDBY_A  pmos 0.2  0.5  1 source_a       VBP            VDD
    MDUMMY_A    pmos 0.7  7    1 dummy_a        VBP            VDD
    MLIFT_A     pmos 0.5  0.13 1 dummy_a        wake_bar       VDD
    MDROP_A     pmos 0.5  0.13 1 source_a       wake_buffered  dummy_a
    MTAIL_B     pmos 8.6  0.5  2 tail_b         VBP            VDD
    MSWITCH_B   pmos 5    0.13 1 source_b       wake_bar       tail_b
    MSTANDBY_B  pmos 0.2  0.5  1 source_b       VBP            VDD
    MDUMMY_B    pmos 0.7  7    1 dummy_b        VBP            VDD
    MLIFT_B     pmos 0.5  0.13 1 dummy_b        wake_bar       VDD
    MDROP_B     pmos 0.5  0.13 1 source_b       wake_buffered  dummy_b
    MLOAD_N     nmos 10   0.5  4 preamp_n       preamp_n       VSS
    MLOAD_P     nmos 10   0.5  4 preamp_p       preamp_p       VSS
    MCROSS_N    nmos 10   0.5  4 preamp_n       preamp_p       VSS
    MCROSS_P    nmos 10   0.5  4 preamp_p       preamp_n       VSS
    MEQUAL      nmos 10   0.13 2 preamp_n       clock_buffered preamp_p
    MLATCH_TAIL pmos 4    0.13 2 latch_tail     latch_bar      VDD
    MLATCH_N    pmos 4    0.36 2 stack_p        preamp_n       latch_tail
    MLATCH_P    pmos 4    0.36 2 stack_n        preamp_p       latch_tail
    MREGEN_PP   pmos 3    0.13 1 decide_p       decide_n       stack_p
    MREGEN_PN   pmos 3    0.13 1 decide_n       decide_p       stack_n
    MREGEN_NP   nmos 3    0.3  1 decide_p       decide_n       VSS
    MREGEN_NN   nmos 3    0.3  1 decide_n       decide_p       VSS
    MRESET0     nmos 0.5  0.13 1 decide_p       latch_bar      VSS
    MRESET1     nmos 0.5  0.13 1 decide_n       latch_bar      VSS
    MRESET2     nmos 0.5  0.13 1 stack_p        latch_bar      VSS
    MRESET3     nmos 0.5  0.13 1 stack_n        latch_bar      VSS
    MNOR0_PA    pmos 1    0.13 1 nor_out        decide_n       VDD
    MNOR0_PB    pmos 2    0.13 1 OUT            OUTB           nor_out
    MNOR0_NA    nmos 0.5  0.13 1 OUT            decide_n       VSS
    MNOR0_NB    nmos 1    0.13 1 OUT            OUTB           VSS
    MNOR1_PA    pmos 1    0.13 1 nor_outb       decide_p       VDD
    MNOR1_PB    pmos 2    0.13 1 OUTB           OUT            nor_outb
    MNOR1_NA    nmos 0.5  0.13 1 OUTB           decide_p       VSS
    MNOR1_NB    nmos 1    0.13 1 OUTB           OUT            VSS
    MSTEER_N0   pmos 0.5  0.13 1 preamp_n       TRIM0          unit0
    MSTEER_N1   pmos 0.5  0.13 1 preamp_n       TRIM1          unit1
    MSTEER_N2   pmos 0.5  0.13 1 preamp_n       TRIM2          unit2
    MSTEER_N3   pmos 0.5  0.13 1 preamp_n       TRIM3          unit3
    MSTEER_P0   pmos 0.5  0.13 1 preamp_p       trim0_bar      unit0
    MSTEER_P1   pmos 0.5  0.13 1 preamp_p       trim1_bar      unit1
    MSTEER_P2   pmos 0.5  0.13 1 preamp_p       trim2_bar      unit2
    MSTEER_P3   pmos 0.5  0.13 1 preamp_p       trim3_bar      unit3
    MTRIM0P     pmos 1    0.13 1 trim0_bar      TRIM0          VDD
    MTRIM0N     nmos 0.5  0.13 1 trim0_bar      TRIM0          VSS
    MTRIM1P     pmos 1    0.13 1 trim1_bar      TRIM1          VDD
    MTRIM1N     nmos 0.5  0.13 1 trim1_bar      TRIM1          VSS
    MTRIM2P     pmos 1    0.13 1 trim2_bar      TRIM2          VDD
    MTRIM2N     nmos 0.5  0.13 1 trim2_bar      TRIM2          VSS
    MTRIM3P     pmos 1    0.13 1 trim3_bar      TRIM3          VDD
    MTRIM3N     nmos 0.5  0.13 1 trim3_bar      TRIM3          VSS
    MUNIT0_1    pmos 0.6  4.2  1 unit0          VBP            VDD
    MUNIT1_1    pmos 0.6  4.2  1 unit1          VBP            VDD
    MUNIT1_2    pmos 0.6  4.2  1 unit1          VBP            VDD
    MUNIT2_1    pmos 0.6  4.2  1 unit2          VBP            VDD
    MUNIT2_2    pmos 0.6  4.2  1 unit2          VBP            VDD
    MUNIT2_3    pmos 0.6  4.2  1 unit2          VBP            VDD
    MUNIT2_4    pmos 0.6  4.2  1 unit2          VBP            VDD
    MUNIT3_1    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_2    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_3    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_4    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_5    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_6    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_7    pmos 0.6  4.2  1 unit3          VBP            VDD
    MUNIT3_8    pmos 0.6  4.2  1 unit3          VBP            VDD
}

# MIM capacitors: name, width, length, top plate, bottom plate (um)
set capacitors {
    CNEUT_A     2.25 2.25 preamp_p INP
    CNEUT_B     2.25 2.25 preamp_n INN
    CKICK_A     1.7  1.7  VBP      dummy_a
    CKICK_B     1.7  1.7  VBP      dummy_b
    CDECOUPLE   25.8 25.8 VBP      VDD
}

set ports {VDD VSS INP INN REFP REFN VBP CLK WAKE LATCH TRIM0 TRIM1 TRIM2 TRIM3 OUT OUTB}

# drawing rules (um)
set grid 0.005
set finger_gap 0.34
set ring_clearance 0.45
set ring_pitch 2.0
set track_pitch 0.42
set channel_edge 0.4
set cap_gap 1.7

foreach {name kind width length fingers drain gate source} $devices {
    dict set device $name [dict create kind $kind width $width length $length \
        fingers $fingers drain $drain gate $gate source $source]
}
foreach {name width length top bottom} $capacitors {
    dict set capacitor $name [dict create width $width length $length top $top bottom $bottom]
}

proc fingers_of {name} {
    global device
    return [dict get $device $name fingers]
}

proc repeat_list {count items} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$items
    }
    return $result
}

proc need_even {what count} {
    if {$count % 2} {error "$what: $count fingers a device, an even count is needed"}
}

# row patterns
# A row lists fingers by device name, and "dummy:NAME" is a dummy shaped like NAME.
proc with_dummies {row} {
    return [list dummy:[lindex $row 0] {*}$row dummy:[lindex $row end]]
}

proc plain_row {args} {
    set row {}
    foreach name $args {
        lappend row {*}[repeat_list [fingers_of $name] [list $name]]
    }
    return $row
}

# Pair A (a_in, a_ref) and pair B (b_in, b_ref) in two rows, the second the first
# reversed, so that all four devices share one centroid. Mirrored about the middle,
# every finger on preamp_n meets one on preamp_p.
proc quad_rows {a_in a_ref b_in b_ref} {
    set count [fingers_of $a_in]
    foreach name [list $a_ref $b_in $b_ref] {
        if {[fingers_of $name] != $count} {error "quad: $name has another finger count"}
    }
    need_even quad $count
    set upper [repeat_list [expr {$count / 2}] [list $a_in $b_ref $b_in $a_ref]]
    return [list [with_dummies $upper] [with_dummies [lreverse $upper]]]
}

# Single fingers go on the diagonals of a two by two, larger counts in two rows
# like the input quad. The equaliser's fingers are split between the rows' middles.
proc load_rows {load_n cross_n cross_p load_p equaliser} {
    set count [fingers_of $load_n]
    foreach name [list $cross_n $cross_p $load_p] {
        if {[fingers_of $name] != $count} {error "loads: $name has another finger count"}
    }
    need_even equaliser [fingers_of $equaliser]
    set middle [repeat_list [expr {[fingers_of $equaliser] / 2}] [list $equaliser]]
    if {$count == 1} {
        set upper [list $load_n $cross_n]
        set lower [list $cross_p $load_p]
    } else {
        need_even loads $count
        set upper [repeat_list [expr {$count / 2}] [list $load_n $cross_n $cross_p $load_p]]
        set lower [lreverse $upper]
    }
    set half [expr {[llength $upper] / 2}]
    set rows {}
    foreach row [list $upper $lower] {
        lappend rows [with_dummies [concat [lrange $row 0 $half-1] $middle [lrange $row $half end]]]
    }
    return $rows
}

# one-finger devices in mirrored pairs outwards from a middle one
proc mirrored_row {middle pairs} {
    set left {}
    set right {}
    foreach {a b} $pairs {
        set left [linsert $left 0 $a]
        lappend right $b
    }
    return [with_dummies [concat $left $middle $right]]
}

# The pair's fingers alternate rather than sit as ABBA. In a row whose right half is flipped,
# each finger then faces its partner's across the axis, so that the two drains' wiring is the
# same; ABBA gave each drain its own radius and about 5 mV of offset at fast.
proc interdigitated_row {a b} {
    set count [fingers_of $a]
    if {[fingers_of $b] != $count} {error "pair: $a and $b differ in finger count"}
    need_even pair $count
    return [with_dummies [repeat_list $count [list $a $b]]]
}

# groups: name, well, mirrored fingers, rows
# Each group sits in its own guard ring. Where the group is mirrored, fingers right of
# its middle are flipped, so that its two halves and their wiring are mirror images.
# The trim row puts the largest weight on every other place, so that each weight is
# centred and sees about the same spread of a curved gradient.
set groups [list \
    tails_a     pmos none  [list [plain_row MTAIL_A MSTANDBY_A MSWITCH_A MDROP_A MLIFT_A MDUMMY_A]] \
    quad        pmos none  [quad_rows MA_INP MA_REFP MB_INN MB_REFN] \
    tails_b     pmos all   [list [plain_row MDUMMY_B MLIFT_B MDROP_B MSWITCH_B MSTANDBY_B MTAIL_B]] \
    clock_pmos  pmos none  [list [plain_row MCLK1P MCLK2P]] \
    clock_nmos  nmos none  [list [plain_row MCLK2N MCLK1N]] \
    loads       nmos none  [load_rows MLOAD_N MCROSS_N MCROSS_P MLOAD_P MEQUAL] \
    latch_pmos  pmos right [list [concat MLATCH_TAIL [plain_row MNOR1_PB MNOR1_PA MREGEN_PP] \
        [interdigitated_row MLATCH_N MLATCH_P] [plain_row MREGEN_PN MNOR0_PA MNOR0_PB] MLATCH_TAIL]] \
    wake_pmos   pmos none  [list [plain_row MWAKE1P MWAKE2P]] \
    wake_nmos   nmos none  [list [plain_row MWAKE2N MWAKE1N]] \
    latch_inverter_p pmos none [list [plain_row MLATCH1P]] \
    latch_nmos  nmos right [list [plain_row MRESET2 MNOR1_NB MNOR1_NA MRESET0 MREGEN_NP \
                                            MREGEN_NN MRESET1 MNOR0_NA MNOR0_NB MRESET3]] \
    latch_inverter_n nmos all [list [plain_row MLATCH1N]] \
    inverters_n nmos none  [list [plain_row MTRIM0N MTRIM1N]] \
    steer       pmos right [list [plain_row MTRIM0P MTRIM1P MSTEER_N0 MSTEER_N1 MSTEER_N2 MSTEER_N3 \
                                            MSTEER_P3 MSTEER_P2 MSTEER_P1 MSTEER_P0 MTRIM3P MTRIM2P]] \
    inverters_p nmos all   [list [plain_row MTRIM3N MTRIM2N]] \
    trim        pmos none  [list [mirrored_row MUNIT0_1 {
        MUNIT3_1 MUNIT3_2
        MUNIT1_1 MUNIT1_2
        MUNIT3_3 MUNIT3_4
        MUNIT2_1 MUNIT2_2
        MUNIT3_5 MUNIT3_6
        MUNIT2_3 MUNIT2_4
        MUNIT3_7 MUNIT3_8
    }]] \
]

# floorplan: bands from top to bottom, each with its gate contacts up or down and a list
# of group rows from left to right
# A band's middle group, or the band itself where it has none, is centred on the slice's
# axis, unless the band holds a group placed above. The latch tail and the trim row face
# the rows they connect to, so that the tail's nets meet their neighbours on the axis
# and the units' wiring stays short.
set bands {
    up   {{tails_a 0} {quad 0} {tails_b 0}}
    up   {{clock_pmos 0} {clock_nmos 0} {quad 1} {wake_pmos 0} {wake_nmos 0}}
    up   {{loads 0}}
    up   {{loads 1}}
    up   {{latch_pmos 0}}
    up   {{latch_inverter_p 0} {latch_nmos 0} {latch_inverter_n 0}}
    up   {{inverters_n 0} {steer 0} {inverters_p 0}}
    down {{trim 0}}
}

# mirrored nets, each left of the axis with its partner right of it
# Each net is split at the axis into halves with trunks of their own, joined on Metal5.
# A half shares its track with its partner's other half, so that the two see mirror
# images of the same wiring.
set mirrored {
    preamp_n preamp_p
    decide_p decide_n
    stack_p  stack_n
    OUTB     OUT
    nor_outb nor_out
}

# Metal3 track order outwards from the devices
# A dash keeps an empty track between nets that switch in opposite directions, where both
# are present.
# Stubs side by side couple over the shorter one's length, so the isolated nets and the
# rails come first, then the mirrored halves in the order above with an empty track either
# side and between a net's two slots, a rail as a shield, and the rest in the order below.
set track_order {
    VBP INP INN REFP REFN source_a source_b tail_a tail_b dummy_a dummy_b TRIM0 TRIM1 TRIM2
    TRIM3 trim0_bar trim1_bar trim2_bar trim3_bar CLK clock_buffered - clock_bar WAKE
    wake_buffered - LATCH latch_tail - latch_bar - wake_bar
}

# The trim units' nodes load the preamplifier through their switches, unevenly with the
# code, so their tracks come first, and those that gather several fingers have an empty
# track on either side.
set isolated_nets {unit3 unit2 unit1 unit0}
set isolation 1

# Metal4 trunks: net or half (NET:L, NET:R), anchor (axis, a group's middle or a device's
# first gate) and offset
# Nets that switch while the slice decides run on the axis, mirrored halves at mirrored
# offsets, and the rest well clear of both.
set trunks {
    clock_buffered axis     0
    latch_bar   axis       -9.6
    source_a    axis       -0.6
    source_b    axis        0.6
    decide_n:L  axis       -0.9
    decide_p:R  axis        0.9
    stack_p:L   axis       -1.75
    stack_n:R   axis        1.75
    decide_p:L  axis       -2.6
    decide_n:R  axis        2.6
    OUTB:L      axis       -4.2
    OUT:R       axis        4.2
    OUT:L       axis       -4.85
    OUTB:R      axis        4.85
    INP         axis       -1.2
    REFP        axis        1.2
    INN         axis       -1.8
    REFN        axis        1.8
    preamp_n:L  axis       -3.45
    preamp_p:R  axis        3.45
    preamp_p:L  axis       -5.6
    preamp_n:R  axis        5.6
    stack_n:L   axis       -7.0
    stack_p:R   axis        7.0
    wake_buffered axis     -7.8
    wake_bar    axis        7.8
    VDD         axis       -9.0
    VSS         axis        9.0
    VBP         tails_a    -3.0
    dummy_a     tails_a     3.0
    dummy_b     tails_b    -3.0
    clock_bar   clock_pmos  0
    trim0_bar   MSTEER_P0   0
    trim1_bar   MSTEER_P1   0
    trim2_bar   MSTEER_P2   0
    trim3_bar   MSTEER_P3   0
    unit0       MSTEER_N0   0
    unit1       MSTEER_N1   0
    unit2       MSTEER_N2   0
    unit3       MSTEER_N3   0
}

# capacitor rows over the devices, stacked from the top or from the bottom
# A capacitor reaches from its bottom plate's trunk away from its top plate's, unless
# it is centred on an anchor.
set cap_rows {
    top    {CKICK_A CNEUT_A}
    top    {CNEUT_B}
    top    {CKICK_B}
    top    {{CDECOUPLE axis 0}}
}

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 pads run sideways, so that their end rules are met without reaching towards the
# gate pad above the source and drain. A gate pad is widened to the Metal1 minimum area.
proc pad {x y {metal1 0.3}} {
    set half [expr {$metal1 / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    square via1 $x $y 0.2
}

# A source or drain via sits beyond its contact, away from the gate pad, on a Metal1
# strip, since the contact of a narrow finger is too small and too close to the gate
# pad for one.
proc diffusion_pad {x y direction} {
    set via_y [expr {$y + 0.25 * $direction}]
    rect m1 [expr {$x - 0.13}] $via_y [expr {$x + 0.13}] $y
    pad $x $via_y
    return $via_y
}

# from a pad to a track, passing it far enough for the via's end rule
proc stub {x y track} {
    set direction [expr {$track > $y ? 1 : -1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1 * $direction}] [expr {$x + 0.1}] [expr {$track + 0.15 * $direction}]
    square via2 $x $track 0.2
}

# finger cells
# Each finger is a one-finger kit device with one gate contact, towards its gate channel,
# and no vias, made once for each size; its terminals are read from the generator's labels.
proc finger_cell {kind width length down} {
    global finger_cells
    set key [list $kind $width $length $down]
    if {[dict exists $finger_cells $key]} {
        return [dict get $finger_cells $key]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind scratch w $width l $length nf 1 \
        topc [expr {!$down}] botc $down viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    select top cell
    set cell [dict create def $def bbox [box values]]
    select area label
    foreach text [setlabel text] place [setlabel box] {
        dict set cell $text [lrange $place 0 1]
    }
    load comparator
    dict set finger_cells $key $cell
    return $cell
}

proc finger_of {entry flip down} {
    global device
    lassign [split $entry :] role name
    if {$name eq ""} {
        set name $role
        set role device
    }
    set dummy [expr {$role ne "device"}]
    set kind [dict get $device $name kind]
    set width [expr {double([dict get $device $name width]) / [dict get $device $name fingers]}]
    set cell [finger_cell $kind $width [dict get $device $name length] $down]
    if {$flip} {
        foreach terminal {D G S} {
            lassign [dict get $cell $terminal] tx ty
            dict set cell $terminal [list [expr {-$tx}] $ty]
        }
        lassign [dict get $cell bbox] x1 y1 x2 y2
        dict set cell bbox [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    if {$dummy} {
        set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
        dict set cell nets [dict create D $rail G $rail S $rail]
    } else {
        dict set cell nets [dict create D [dict get $device $name drain] \
            G [dict get $device $name gate] S [dict get $device $name source]]
    }
    dict set cell name $name
    dict set cell dummy $dummy
    dict set cell flip $flip
    return $cell
}

# Fingers abut at the diffusion gap, measured between source and drain contacts.
proc row_layout {row mirror down} {
    global finger_gap
    set count [llength $row]
    set placed {}
    set right ""
    set index 0
    foreach entry $row {
        set flip [expr {$mirror eq "all" || ($mirror eq "right" && 2 * $index + 1 > $count)}]
        set finger [finger_of $entry $flip $down]
        set xd [lindex [dict get $finger D] 0]
        set xs [lindex [dict get $finger S] 0]
        set left_edge [expr {min($xd, $xs) - 0.15}]
        set right_edge [expr {max($xd, $xs) + 0.15}]
        if {$right eq ""} {
            set x [expr {-$left_edge}]
        } else {
            set x [expr {$right + $finger_gap - $left_edge}]
        }
        set right [expr {$x + $right_edge}]
        dict set finger x $x
        dict set finger y [expr {-[lindex [dict get $finger D] 1]}]
        lappend placed $finger
        incr index
    }
    return $placed
}

proc extent {placed} {
    set x1 ""
    foreach finger $placed {
        lassign [dict get $finger bbox] bx1 by1 bx2 by2
        set fx [dict get $finger x]
        set fy [dict get $finger y]
        if {$x1 eq ""} {
            lassign [list [expr {$bx1 + $fx}] [expr {$by1 + $fy}] [expr {$bx2 + $fx}] [expr {$by2 + $fy}]] x1 y1 x2 y2
        }
        set x1 [expr {min($x1, $bx1 + $fx)}]
        set y1 [expr {min($y1, $by1 + $fy)}]
        set x2 [expr {max($x2, $bx2 + $fx)}]
        set y2 [expr {max($y2, $by2 + $fy)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc channel_height {count} {
    global channel_edge track_pitch
    if {$count == 0} {return 0}
    return [expr {2 * $channel_edge + ($count - 1) * $track_pitch}]
}

foreach {left right} $mirrored {
    dict set partner $left $right
    dict set partner $right $left
    dict set own_half $left L
    dict set own_half $right R
}

# a terminal's track key: its net, or the half of a mirrored net on its side of the axis
proc key_of {net x} {
    global partner
    if {![dict exists $partner $net]} {return $net}
    return "$net:[expr {$x < 0 ? "L" : "R"}]"
}

proc net_of {key} {
    return [lindex [split $key :] 0]
}

# slots outwards from the row, each a list of the track keys that share it
proc channel_slots {keys} {
    global track_order isolated_nets mirrored
    set nets [lsort -unique [lmap key $keys {net_of $key}]]
    foreach net $nets {
        if {$net ni [concat VDD VSS $track_order $isolated_nets $mirrored]} {
            error "net $net is missing from the track orders"
        }
    }
    set slots {}
    foreach net [concat $isolated_nets VSS VDD] {
        if {$net in $nets} {lappend slots [list $net]}
    }
    set split {}
    foreach {left right} $mirrored {
        set pair {}
        foreach slot [list [list $left:L $right:R] [list $left:R $right:L]] {
            set present [lmap key $slot {expr {$key in $keys ? $key : [continue]}}]
            if {$present ne ""} {lappend pair $present}
        }
        if {[llength $pair] == 2} {set pair [linsert $pair 1 {}]}
        lappend split {*}$pair
    }
    if {$split ne ""} {
        set shield [expr {"VDD" in $nets ? "VDD" : "VSS"}]
        if {$shield ni $nets} {lappend slots [list $shield]}
        lappend slots {} {*}$split {} [list "$shield:shield"]
    }
    set gap 0
    foreach net $track_order {
        if {$net eq "-"} {
            set gap 1
        } elseif {$net in $nets} {
            if {$gap && [llength $slots] > 0 && [lindex $slots end] ne {}} {lappend slots {}}
            lappend slots [list $net]
            set gap 0
        }
    }
    return $slots
}

drc off
units microns
load comparator -force
set finger_cells {}

# rows, relative to their start and their source and drain centre line
set band_index 0
foreach {facing band} $bands {
    foreach item $band {
        dict set row_down {*}$item [expr {$facing eq "down"}]
    }
    dict set band_rows $band_index $band
    incr band_index
}
foreach {group well mirror rows} $groups {
    set index 0
    foreach row $rows {
        set placed [row_layout $row $mirror [dict get $row_down $group $index]]
        dict set row_cells $group $index $placed
        dict set row_extent $group $index [extent $placed]
        incr index
    }
    dict set group_well $group $well
    dict set group_rows $group [llength $rows]
}

# group widths, with each row centred in its group
foreach {group well mirror rows} $groups {
    set widest 0
    dict for {index box} [dict get $row_extent $group] {
        set widest [expr {max($widest, [lindex $box 2] - [lindex $box 0])}]
    }
    dict set group_width $group [expr {$widest + 2 * $ring_clearance}]
    dict for {index box} [dict get $row_extent $group] {
        lassign $box bx1 by1 bx2 by2
        dict set row_shift $group $index [expr {$ring_clearance - $bx1 + ($widest - ($bx2 - $bx1)) / 2.0}]
    }
}

# horizontal placement
set ring_left {}
foreach {facing band} $bands {
    set names [lmap item $band {lindex $item 0}]
    set anchor ""
    foreach name $names {
        if {[dict exists $ring_left $name]} {
            set anchor $name
            break
        }
    }
    if {$anchor eq "" && [llength $names] % 2} {
        set anchor [lindex $names [expr {[llength $names] / 2}]]
        dict set ring_left $anchor [expr {-[dict get $group_width $anchor] / 2.0}]
    }
    if {$anchor eq ""} {
        set total [expr {-$ring_pitch}]
        foreach name $names {
            set total [expr {$total + [dict get $group_width $name] + $ring_pitch}]
        }
        set start [expr {-$total / 2.0}]
    } else {
        set start [dict get $ring_left $anchor]
        foreach name [lrange $names 0 [lsearch -exact $names $anchor]-1] {
            set start [expr {$start - [dict get $group_width $name] - $ring_pitch}]
        }
    }
    foreach name $names {
        if {[dict exists $ring_left $name] && abs([dict get $ring_left $name] - $start) > 0.001} {
            error "group $name is placed twice at different places"
        }
        dict set ring_left $name $start
        set start [expr {$start + [dict get $group_width $name] + $ring_pitch}]
    }
}

# terminals, at their final x and relative to their row in y
# A guard ring is tapped at its lower corners into the channel below its group's last row.
proc lower_side {group} {
    global row_down group_rows
    return [expr {[dict get $row_down $group [expr {[dict get $group_rows $group] - 1}]] ? "gate" : "diffusion"}]
}

set terminals {}
set band_index 0
foreach {facing band} $bands {
    foreach item $band {
        lassign $item group index
        set x0 [expr {[dict get $ring_left $group] + [dict get $row_shift $group $index]}]
        foreach finger [dict get $row_cells $group $index] {
            foreach terminal {D G S} {
                lassign [dict get $finger $terminal] tx ty
                set x [expr {$x0 + [dict get $finger x] + $tx}]
                set net [dict get $finger nets $terminal]
                lappend terminals [dict create band $band_index net $net key [key_of $net $x] x $x \
                    dy [expr {[dict get $finger y] + $ty}] \
                    side [expr {$terminal eq "G" ? "gate" : "diffusion"}]]
            }
        }
        if {$index == [dict get $group_rows $group] - 1} {
            set rail [expr {[dict get $group_well $group] eq "pmos" ? "VDD" : "VSS"}]
            foreach x [list [dict get $ring_left $group] \
                    [expr {[dict get $ring_left $group] + [dict get $group_width $group]}]] {
                lappend terminals [dict create band $band_index net $rail key $rail x $x \
                    side [lower_side $group] tap $group]
            }
        }
    }
    incr band_index
}

# vertical placement: the upper channel, the row, the lower channel
# The first slot lies next to the row, which is below a channel above it.
proc add_channel {band side top row_below} {
    global channels channel_edge track_pitch isolated_nets isolation terminals
    set keys {}
    foreach terminal $terminals {
        if {[dict get $terminal band] == $band && [dict get $terminal side] eq $side} {
            lappend keys [dict get $terminal key]
        }
    }
    set positions {}
    set index 0
    set last_isolated 0
    foreach slot [channel_slots [lsort -unique $keys]] {
        set isolated [expr {[lindex $slot 0] in $isolated_nets && [llength [lsearch -all -exact $keys [lindex $slot 0]]] > 1}]
        if {$index > 0 && ($isolated || $last_isolated)} {incr index $isolation}
        lappend positions $slot $index
        set last_isolated $isolated
        incr index
    }
    set tracks {}
    foreach {slot position} $positions {
        if {$row_below} {set position [expr {$index - 1 - $position}]}
        foreach key $slot {
            dict set tracks $key [expr {$top - $channel_edge - $position * $track_pitch}]
        }
    }
    dict set channels [list $band $side] $tracks
    return [expr {$top - [channel_height $index]}]
}

set channels {}
set y 0.0
set band_index 0
foreach {facing band} $bands {
    set up ""
    set down ""
    foreach item $band {
        lassign [dict get $row_extent {*}$item] bx1 by1 bx2 by2
        set up [expr {$up eq "" ? $by2 : max($up, $by2)}]
        set down [expr {$down eq "" ? $by1 : min($down, $by1)}]
    }
    set sides [expr {$facing eq "up" ? {gate diffusion} : {diffusion gate}}]
    set y [add_channel $band_index [lindex $sides 0] $y 1]
    set row_y [expr {$y - 0.4 - $ring_clearance - $up}]
    dict set band_y $band_index $row_y
    set y [expr {$row_y + $down - $ring_clearance - 0.4}]
    set y [add_channel $band_index [lindex $sides 1] $y 0]
    incr band_index
}
set bottom $y

# fingers
set group_box {}
set band_index 0
foreach {facing band} $bands {
    set row_y [dict get $band_y $band_index]
    foreach item $band {
        lassign $item group index
        set x0 [expr {[dict get $ring_left $group] + [dict get $row_shift $group $index]}]
        set count 0
        foreach finger [dict get $row_cells $group $index] {
            set x [expr {$x0 + [dict get $finger x]}]
            set fy [expr {$row_y + [dict get $finger y]}]
            box values 0 0 0 0
            set orientation [expr {[dict get $finger flip] ? "h" : "0"}]
            getcell [dict get $finger def] $orientation child 0 0 parent [um $x] [um $fy]
            set name [dict get $finger name]
            if {[dict get $finger dummy]} {
                identify DUMMY_${group}_${index}_$count
            } else {
                if {![info exists finger_count($name)]} {
                    set finger_count($name) 0
                    dict set first_gate $name [expr {$x + [lindex [dict get $finger G] 0]}]
                }
                identify ${name}_$finger_count($name)
                incr finger_count($name)
            }
            lassign [dict get $finger bbox] bx1 by1 bx2 by2
            set box [list [expr {$x + $bx1}] [expr {$fy + $by1}] [expr {$x + $bx2}] [expr {$fy + $by2}]]
            if {[dict exists $group_box $group]} {
                lassign [dict get $group_box $group] gx1 gy1 gx2 gy2
                set box [list [expr {min($gx1, [lindex $box 0])}] [expr {min($gy1, [lindex $box 1])}] \
                    [expr {max($gx2, [lindex $box 2])}] [expr {max($gy2, [lindex $box 3])}]]
            }
            dict set group_box $group $box
            incr count
        }
    }
    incr band_index
}

# guard rings
dict for {group box} $group_box {
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $ring_clearance}]
    set y1 [expr {$y1 - $ring_clearance}]
    set x2 [expr {$x2 + $ring_clearance}]
    set y2 [expr {$y2 + $ring_clearance}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {[dict get $group_well $group] eq "pmos"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
    dict set ring_box $group [list $x1 $y1 $x2 $y2]
}
set terminals [lmap terminal $terminals {
    if {[dict exists $terminal tap]} {
        dict set terminal y [lindex [dict get $ring_box [dict get $terminal tap]] 1]
        square m1 [dict get $terminal x] [dict get $terminal y] 0.3
    } else {
        dict set terminal y [expr {[dict get $band_y [dict get $terminal band]] + [dict get $terminal dy]}]
    }
    set terminal
}]

# trunk positions
proc anchor_x {anchor} {
    global ring_box first_gate
    if {$anchor eq "axis"} {
        return 0.0
    } elseif {[dict exists $ring_box $anchor]} {
        lassign [dict get $ring_box $anchor] x1 y1 x2 y2
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [dict get $first_gate $anchor]
}

set trunk_x {}
foreach {key anchor offset} $trunks {
    dict set trunk_x $key [snap [expr {[anchor_x $anchor] + $offset}]]
    dict set trunk_ys $key {}
}
set needed {}
dict for {channel tracks} $channels {
    foreach key [dict keys $tracks] {
        if {![string match *:shield $key]} {dict lappend key_channels $key $channel}
    }
}
dict for {key list} $key_channels {
    if {[llength $list] > 1} {lappend needed $key}
    if {[dict exists $partner [net_of $key]] && [dict exists $key_channels [net_of $key]:L] &&
            [dict exists $key_channels [net_of $key]:R]} {
        lappend needed $key
    }
}
foreach key $needed {
    if {![dict exists $trunk_x $key]} {error "$key leaves its channel but has no trunk"}
}
proc trunk_of {net} {
    global own_half
    if {[dict exists $own_half $net]} {return $net:[dict get $own_half $net]}
    return $net
}

# capacitors
# The bottom plate lies on its net's trunk, reaching away from the top plate's trunk,
# where a TopMetal1 strap drops through TopVia1 to Metal5 and Metal4.
set metal5 {}
set cap_top [expr {-$cap_gap / 2.0}]
set cap_bottom [expr {$bottom + $cap_gap / 2.0}]
foreach {side row} $cap_rows {
    set height 0
    foreach entry $row {
        set height [expr {max($height, [dict get $capacitor [lindex $entry 0] length] + 1.2)}]
    }
    if {$side eq "top"} {
        set cy [expr {$cap_top - $height / 2.0}]
        set cap_top [expr {$cy - $height / 2.0 - $cap_gap}]
    } else {
        set cy [expr {$cap_bottom + $height / 2.0}]
        set cap_bottom [expr {$cy + $height / 2.0 + $cap_gap}]
    }
    set spans {}
    foreach entry $row {
        lassign $entry name anchor offset
        set width [dict get $capacitor $name width]
        set length [dict get $capacitor $name length]
        set top [trunk_of [dict get $capacitor $name top]]
        set bottom_key [trunk_of [dict get $capacitor $name bottom]]
        load $name -force
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $width l $length]]
        load comparator
        set half_width [expr {$width / 2.0 + 0.6}]
        set x_bottom [dict get $trunk_x $bottom_key]
        set x_top [dict get $trunk_x $top]
        if {$anchor eq ""} {
            set side_sign [expr {$x_top > $x_bottom ? 1 : -1}]
            set cx [expr {$x_bottom + $side_sign * (0.3 - $half_width)}]
        } else {
            set cx [expr {[anchor_x $anchor] + $offset}]
        }
        if {abs($x_bottom - $cx) > $half_width - 0.2 || abs($x_top - $cx) < $half_width + 0.91} {
            error "capacitor $name: its plates' trunks are not under its plate and beside it"
        }
        set span [list [expr {min($cx - $half_width, $x_top - 0.82)}] [expr {max($cx + $half_width, $x_top + 0.82)}]]
        foreach other $spans {
            if {[lindex $span 0] < [lindex $other 1] + 1.64 && [lindex $other 0] < [lindex $span 1] + 1.64} {
                error "capacitor $name overlaps its neighbour in its row"
            }
        }
        lappend spans $span
        lappend metal5 [list [lindex $span 0] [expr {$cy - $length / 2.0 - 0.6}] [lindex $span 1] [expr {$cy + $length / 2.0 + 0.6}]]
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $cx] [um $cy]
        identify $name

        set via_y [expr {$cy - $length / 2.0 - 0.3}]
        square via4 $x_bottom $via_y 0.2
        dict lappend trunk_ys $bottom_key $via_y

        rect m6 $cx [expr {$cy - 0.82}] $x_top [expr {$cy + 0.82}]
        square m6 $x_top $cy 1.64
        square via5 $x_top $cy 0.62
        rect m5 [expr {$x_top - 0.31}] [expr {$cy - 0.75}] [expr {$x_top + 0.31}] [expr {$cy + 0.31}]
        square via4 $x_top [expr {$cy - 0.6}] 0.2
        dict lappend trunk_ys $top [expr {$cy - 0.6}]
    }
}
if {$cap_top < $cap_bottom} {error "the capacitor rows overlap"}

# stubs from every terminal to its track
set track_xs {}
foreach terminal $terminals {
    set x [dict get $terminal x]
    set y [dict get $terminal y]
    set key [dict get $terminal key]
    set channel [list [dict get $terminal band] [dict get $terminal side]]
    set track [dict get $channels $channel $key]
    dict lappend track_xs [list {*}$channel $key] $x
    if {[dict get $terminal side] eq "gate" && ![dict exists $terminal tap]} {
        pad $x $y 0.44
    } elseif {[dict exists $terminal tap]} {
        pad $x $y
    } else {
        set y [diffusion_pad $x $y [expr {$track > $y ? 1 : -1}]]
    }
    stub $x $y $track
}

# Metal3 tracks
# Where a channel holds mirrored halves, its rails reach as far either side of the axis.
set track_left {}
dict for {channel tracks} $channels {
    set reach 0
    set split 0
    dict for {key y} $tracks {
        set xs {}
        if {[dict exists $track_xs [list {*}$channel $key]]} {
            set xs [dict get $track_xs [list {*}$channel $key]]
        }
        set trunk [string map {:shield ""} $key]
        if {[dict exists $trunk_x $trunk]} {
            lappend xs [dict get $trunk_x $trunk]
            square via3 [dict get $trunk_x $trunk] $y 0.2
            dict lappend trunk_ys $trunk $y
        }
        if {[string match *:? $key]} {set split 1}
        foreach x $xs {set reach [expr {max($reach, abs($x))}]}
        dict set track_span $key $xs
    }
    dict for {key y} $tracks {
        set xs [dict get $track_span $key]
        if {$split && [net_of $key] in {VDD VSS}} {lappend xs [expr {-$reach}] $reach}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
        rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {![dict exists $track_left [net_of $key]]} {dict set track_left [net_of $key] [list $x1 $y]}
    }
}

# Metal5 bridges between the halves of a mirrored net, in the middle of the stretch that
# both halves' trunks cover, and stepped down until a micron clear of any other Metal5,
# so that partners' bridges barely couple to their neighbours
proc overlaps {a b gap} {
    expr {[lindex $a 0] < [lindex $b 2] + $gap && [lindex $b 0] < [lindex $a 2] + $gap &&
          [lindex $a 1] < [lindex $b 3] + $gap && [lindex $b 1] < [lindex $a 3] + $gap}
}

foreach {left right} $mirrored {
    foreach net [list $left $right] {
        if {![dict exists $key_channels $net:L] || ![dict exists $key_channels $net:R]} continue
        set top [expr {min([tcl::mathfunc::max {*}[dict get $trunk_ys $net:L]], [tcl::mathfunc::max {*}[dict get $trunk_ys $net:R]])}]
        set low [expr {max([tcl::mathfunc::min {*}[dict get $trunk_ys $net:L]], [tcl::mathfunc::min {*}[dict get $trunk_ys $net:R]])}]
        set x1 [expr {[dict get $trunk_x $net:L] - 0.15}]
        set x2 [expr {[dict get $trunk_x $net:R] + 0.15}]
        set y [snap [expr {($top + $low) / 2.0}]]
        while {[lsearch -exact [lmap other $metal5 {overlaps $other [list $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]] 1.0}] 1] >= 0} {
            set y [expr {$y - 0.6}]
        }
        lappend metal5 [list $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]]
        rect m5 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        foreach key [list $net:L $net:R] {
            square via4 [dict get $trunk_x $key] $y 0.2
            dict lappend trunk_ys $key $y
        }
    }
}

# Metal4 trunks
set trunk_span {}
dict for {key x} $trunk_x {
    set ys [dict get $trunk_ys $key]
    if {$ys eq ""} {
        dict unset trunk_x $key
        continue
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$y2 - $y1 < 0.8} {set y1 [expr {$y2 - 0.8}]}
    dict for {other span} $trunk_span {
        if {abs([dict get $trunk_x $other] - $x) < 0.42 &&
            [lindex $span 0] < $y2 + 0.3 && $y1 < [lindex $span 1] + 0.3} {
            error "trunks $key and $other collide"
        }
    }
    dict set trunk_span $key [list $y1 $y2]
    rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# labels
# Every net with a trunk is labelled on it, so that benches can probe inner nets by name,
# and a port without one is labelled on its first track.
set labelled {}
dict for {key x} $trunk_x {
    set net [net_of $key]
    if {$net in $labelled || $key ne [trunk_of $net]} continue
    lappend labelled $net
    set y2 [lindex [dict get $trunk_span $key] 1]
    box values [um [expr {$x - 0.1}]] [um [expr {$y2 - 0.4}]] [um [expr {$x + 0.1}]] [um $y2]
    label $net c m4
    if {$net in $ports} {
        select area label
        port make
    }
}
foreach net $ports {
    if {$net in $labelled} continue
    lassign [dict get $track_left $net] x y
    box values [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.1}]]
    label $net c m3
    select area label
    port make
}

select top cell
puts "comparator: [box values]"
gds write comparator
quit -noprompt
