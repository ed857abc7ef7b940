# ---------------------------------------------------------------------------
# vco_core.tcl  Magic layout of the VCO tank core
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
# Writes vco_core.mag and vco_core.gds to $LAYOUT_OUT (default build/layout).

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# Every size, and the slices' wiring, is read from the schematic netlist
# (make netlists), so a resize there reaches the layout with no edit here.
# Only the split of the wide devices into matched blocks and the snake of
# the drain-bias resistor are chosen below.

set netlist_file [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "build/xschem/vco_core.spice"}]

proc read_netlist {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices [dict create]
    set subckt ""
    global ports
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            dict set ports $subckt [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} { set subckt ""; continue }
        if {$subckt eq "" || ![string match x* $first]} continue
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        dict set devices $subckt [string range [lindex $words 0] 1 end] \
            [dict create nets [lrange $nets 0 end-1] model [lindex $nets end] params $params]
    }
    return $devices
}
set devices [read_netlist $netlist_file]

proc device_params {cell instance} {
    global devices
    if {![dict exists $devices $cell $instance]} { error "$cell has no instance $instance in the netlist" }
    return [dict get $devices $cell $instance params]
}

proc device_nets {cell instance} {
    global devices
    return [dict get $devices $cell $instance nets]
}

proc mos_size {cell instance} {
    set params [device_params $cell $instance]
    set fingers [dict get $params nf]
    return [list [expr {double([dict get $params W]) / $fingers}] [dict get $params L] $fingers]
}

proc cap_size {cell instance} {
    set params [device_params $cell $instance]
    return [list [dict get $params W] [dict get $params L]]
}

# pair and tail: {finger width, length, fingers}
set pair_p        [mos_size vco_pair MP1]
set pair_n        [mos_size vco_pair MN1]
set tail          [mos_size vco_pair MT]

# varactor slices, coupling MIMs and gate resistors, banks A, B and C
set slice_a       [mos_size vco_varactor MAP0]
set slice_b       [mos_size vco_varactor MBP0]
set slice_c       [mos_size vco_varactor MCP0]
set coupling_a    [cap_size vco_varactor CAP]
set coupling_b    [cap_size vco_varactor CBP]
set coupling_c    [cap_size vco_varactor CCP]
set gate_res_a    [cap_size vco_varactor RAP]
set gate_res_b    [cap_size vco_varactor RBP]
set gate_res_c    [cap_size vco_varactor RCP]
set gate_n        [mos_size vco_varactor MTB1]
set gate_p        [mos_size vco_varactor MTB2]

# array unit and padding
set unit_cap      [cap_size vco_capunit C1]
set unit_switch   [mos_size vco_capunit M1]
set unit_res      [cap_size vco_capunit R1]
set padding_cap   [cap_size vco_core CPAD1]

# blocks per device, in a common-centroid row order
set pair_p_blocks 4
set pair_n_blocks 2
set tail_blocks   4
set dummy_fingers 4
set unit_res_legs 4

# Array slots, one row of each half from the tank axis outward. The
# top and bottom rows mirror each other and the middle row mirrors itself,
# so every bit has its centroid at the middle of its half; the tankn half
# mirrors the tankp half about the tank axis. D is a dummy unit.
set array_rows {
    {3 3 2 3 3 D}
    {1 2 0 2 1 D}
    {3 3 2 3 3 D}
}

# ---------------------------------------------------------------------------
# Floorplan constants (um)
# ---------------------------------------------------------------------------
set axis_gap     6.5
set bus_inner    1.5
set bus_outer    5.5
set block_gap    3.0
set small_gap    5.0
set rail_width   0.8
set rail_pitch   1.6
set rail_margin  1.6
set spine_pitch  1.2
set mim_strap    1.2

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Centres snap to the 5 nm grid first, so a via box keeps its exact size
# whatever rounding the cursor has gathered.
proc centred_box {x y half_x half_y} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
}

proc via1 {x y {half_y 0.13}} { centred_box $x $y 0.13 $half_y; sky130::via1_draw }
proc via2 {x y} { centred_box $x $y 0.14 0.14; sky130::via2_draw }
proc via3 {x y} { centred_box $x $y 0.16 0.16; sky130::via3_draw }

# Ports are numbered in the schematic's order, which extraction keeps.
proc port_label {name layer x y} {
    global ports
    set index [lsearch -exact [dict get $ports vco_core] $name]
    if {$index < 0} { error "vco_core has no port $name" }
    centred_box $x $y 0.1 0.1
    label $name c $layer
    port make [expr {$index + 1}]
}

proc shift {instance dx dy} {
    select cell $instance
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# Places a kit device with its own origin at (x, y) and returns its fixed
# box {left bottom right top} in um.
proc device {generator instance x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $instance {*}$args
    set fixed [cellname list property [instance list celldef $instance] FIXED_BBOX]
    shift $instance [expr {$x + [lindex $fixed 0] * 0.005}] [expr {$y + [lindex $fixed 1] * 0.005}]
    return [list [expr {$x + [lindex $fixed 0] * 0.005}] [expr {$y + [lindex $fixed 1] * 0.005}] \
                 [expr {$x + [lindex $fixed 2] * 0.005}] [expr {$y + [lindex $fixed 3] * 0.005}]]
}

# ---------------------------------------------------------------------------
# Rails and spines
# ---------------------------------------------------------------------------
# Horizontal metal2 rails run between device rows; every device terminal
# drops onto a rail. Nets with rails in several places join on metal3
# spines at the left edge.
set cursor   0.0
set rails    {}

proc rail {net} {
    global cursor rails rail_pitch
    set y [expr {$cursor - $rail_pitch / 2.0}]
    lappend rails [list $net $y]
    set cursor [expr {$cursor - $rail_pitch}]
    return $y
}

proc rails {names} {
    global cursor rail_margin
    set cursor [expr {$cursor - $rail_margin}]
    set ys {}
    foreach net $names { dict set ys $net [rail $net] }
    set cursor [expr {$cursor - $rail_margin}]
    return $ys
}

# Terminal drops: metal1 columns end in a via1 on the rail, metal3
# jumpers start and end in via2.
proc drop_m1 {x y_from y_rail} {
    rect metal1 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] $y_rail
    via1 $x $y_rail
}

proc drop_m3 {x y_from y_rail} {
    via2 $x $y_from
    rect metal3 [expr {$x - 0.2}] $y_from [expr {$x + 0.2}] $y_rail
    via2 $x $y_rail
}

# ---------------------------------------------------------------------------
# MOS block
# ---------------------------------------------------------------------------
# One kit device with its guard ring tapped on the right side. Stripe 0
# (leftmost) and every even stripe is terminal a, the odd ones terminal b.
# Terminals a and b are strapped on metal2 bands, a on the lower half and
# b on the upper half, or one band over all stripes when both share a net.
# The gate contacts are joined by metal1 bars above and below the
# diffusion and a metal1 column left of the guard ring.
# Returns a dict of the block's geometry.
proc finger_pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

proc mos_block {generator instance x y size {joined 0} {flip 0}} {
    lassign $size width length fingers
    # Each stripe's metal1 covers only the half that holds its own via1, so
    # the a and b stripes face each other on local interconnect alone.
    set cover {}
    if {$fingers > 1} { set cover [expr {$flip ? {viasrc +50 viadrn -50} : {viasrc -50 viadrn +50}}] }
    set fixed [device $generator $instance $x $y w $width l $length nf $fingers \
                   guard 1 viagr 100 {*}$cover]
    set pitch [finger_pitch $length]
    set half_w [expr {$width / 2.0}]
    set block [dict create x $x y $y fixed $fixed]

    # gate bars and column
    set column [expr {[lindex $fixed 0] - 0.4}]
    set last_gate [expr {$x + ($fingers / 2.0 - 0.5) * $pitch}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side * ($half_w + 0.205)}]
        set y2 [expr {$y + $side * ($half_w + 0.39)}]
        rect metal1 [expr {$column - 0.15}] $y1 [expr {$last_gate + 0.1}] $y2
    }
    set gate_top [expr {$y + $half_w + 0.39}]
    set gate_bottom [expr {$y - $half_w - 0.39}]
    rect metal1 [expr {$column - 0.15}] $gate_bottom [expr {$column + 0.15}] $gate_top
    dict set block gate [list $column $gate_bottom $gate_top]
    dict set block body [list [expr {[lindex $fixed 2]}] [expr {[lindex $fixed 1] + 0.6}] \
                             [expr {[lindex $fixed 3] - 0.6}]]

    set first [expr {$x - $fingers / 2.0 * $pitch}]
    set left [expr {$first - 0.13}]
    set right [expr {$first + $fingers * $pitch + 0.13}]

    if {$fingers == 1} {
        # Narrow single-finger switch: each stripe leaves on a metal2 stub
        # to the side, a to the left past the gate column, b to the right
        # past the guard-ring tap. The two vias sit at opposite ends of the
        # stripes, so their widened metal1 keeps its spacing across the
        # short gate.
        set offset [expr {max(0.32, $half_w / 2.0)}]
        set a_y [expr {$y - $offset}]
        set b_y [expr {$y + $offset}]
        via1 $first $a_y
        via1 [expr {$first + $pitch}] $b_y
        set a_end [expr {[lindex $fixed 0] - 1.3}]
        set b_end [expr {[lindex $fixed 2] + 1.3}]
        rect metal2 $a_end [expr {$a_y - 0.13}] $first [expr {$a_y + 0.13}]
        rect metal2 [expr {$first + $pitch}] [expr {$b_y - 0.13}] $b_end [expr {$b_y + 0.13}]
        dict set block a [list [list [expr {$a_end + 0.2}]] $a_y]
        dict set block b [list [list [expr {$b_end - 0.2}]] $b_y]
        return $block
    }

    # Vias of a stripes sit in the lower half and of b stripes in the upper
    # half (the other way round when flipped), so no two widened stripes
    # face each other.
    set lower [list [expr {$y - $half_w + 0.1}] [expr {$y - 0.15}]]
    set upper [list [expr {$y + 0.15}] [expr {$y + $half_w - 0.1}]]
    if {$flip} { lassign [list $upper $lower] lower upper }
    set halves [list a {*}$lower b {*}$upper]
    foreach {terminal y1 y2} $halves {
        for {set stripe [expr {$terminal eq "a" ? 0 : 1}]} {$stripe <= $fingers} {incr stripe 2} {
            set stripe_x [expr {$first + $stripe * $pitch}]
            centred_box $stripe_x [expr {($y1 + $y2) / 2.0}] 0.13 [expr {($y2 - $y1) / 2.0 - 0.05}]
            sky130::via1_draw
        }
    }
    if {$joined} {
        set bands [list all [expr {$y - $half_w + 0.1}] [expr {$y + $half_w - 0.1}]]
    } else {
        set bands $halves
    }
    foreach {terminal y1 y2} $bands {
        rect metal2 $left $y1 $right $y2
        # jumper places along the band, 2 um apart
        set count [expr {max(1, int(($right - $left) / 2.0))}]
        set step [expr {($right - $left) / $count}]
        set places {}
        for {set k 0} {$k < $count} {incr k} {
            set offset [expr {$terminal eq "a" ? 0.25 : 0.75}]
            lappend places [expr {$left + ($k + $offset) * $step}]
        }
        dict set block $terminal [list $places [expr {($y1 + $y2) / 2.0}]]
    }
    if {$joined} {
        dict set block a [dict get $block all]
        dict set block b [dict get $block all]
    }
    return $block
}

# Joins a block to its rails: each terminal names a net of the rails dict
# ys, or "" to stay open. Gate and tap go down or up on metal1, a and b on
# metal3.
proc hook {block ys gate a b body} {
    if {$gate ne ""} {
        lassign [dict get $block gate] column bottom top
        set y_rail [dict get $ys $gate]
        drop_m1 $column [expr {$y_rail > $top ? $top : $bottom}] $y_rail
    }
    if {$body ne ""} {
        lassign [dict get $block body] body_x bottom top
        set y_rail [dict get $ys $body]
        drop_m1 $body_x [expr {$y_rail > $top ? $top : $bottom}] $y_rail
    }
    foreach terminal {a b} net [list $a $b] {
        if {$net eq ""} continue
        lassign [dict get $block $terminal] places y_band
        foreach place $places { drop_m3 $place $y_band [dict get $ys $net] }
    }
}

# ---------------------------------------------------------------------------
# Start
# ---------------------------------------------------------------------------
load vco_core -force
units internal
snap internal
drc off
cellname writeable vco_core true

proc row_places {widths gap centre_gap} {
    # x centres of blocks in a row that is symmetric about the tank axis
    set half [expr {[llength $widths] / 2}]
    set places {}
    set edge [expr {-$centre_gap}]
    for {set k [expr {$half - 1}]} {$k >= 0} {incr k -1} {
        set w [lindex $widths $k]
        set places [linsert $places 0 [expr {$edge - $w / 2.0}]]
        set edge [expr {$edge - $w - $gap}]
    }
    set edge $centre_gap
    for {set k $half} {$k < [llength $widths]} {incr k} {
        set w [lindex $widths $k]
        lappend places [expr {$edge + $w / 2.0}]
        set edge [expr {$edge + $w + $gap}]
    }
    return $places
}

proc block_width {size} {
    lassign $size width length fingers
    return [expr {$fingers * [finger_pitch $length] + 1.14 + 0.8}]
}

proc block_height {size} {
    return [expr {[lindex $size 0] + 1.7}]
}

proc split_device {size blocks} {
    lassign $size width length fingers
    if {$fingers % $blocks != 0} { error "$fingers fingers do not split into $blocks blocks" }
    return [list $width $length [expr {$fingers / $blocks}]]
}

set x_min 0.0
set x_max 0.0
proc widen {left right} {
    global x_min x_max
    set x_min [expr {min($x_min, $left)}]
    set x_max [expr {max($x_max, $right)}]
}

# ---------------------------------------------------------------------------
# Pair and tail
# ---------------------------------------------------------------------------
# Each device is split into equal blocks, placed ABBA about the tank axis
# (the second PMOS row BAAB), with a dummy block at each row end.
set p_block [split_device $pair_p $pair_p_blocks]
set n_block [split_device $pair_n $pair_n_blocks]
set t_block [split_device $tail $tail_blocks]
set p_dummy [list [lindex $pair_p 0] [lindex $pair_p 1] $dummy_fingers]
set n_dummy [list [lindex $pair_n 0] [lindex $pair_n 1] $dummy_fingers]
set t_dummy [list [lindex $tail 0] [lindex $tail 1] $dummy_fingers]

proc abba {count first second} {
    # count blocks, half of each device, mirrored about the axis
    if {$count % 4 != 0} { error "a row of $count blocks cannot be ABBA" }
    set half {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend half [expr {($k % 2 == 0) ? $second : $first}]
    }
    return [concat [lreverse $half] $half]
}

set core_top 0.0
set cursor $core_top

# PMOS rows: the first row's drains and gates go up to tank rails at the
# top edge, the second row's down to tank rails under it; both rows take
# their sources from one vdd rail between them. Every block's bands face
# their own rails, so no jumper crosses the other band.
set p_rows [list [abba $pair_p_blocks MP1 MP2] [abba $pair_p_blocks MP2 MP1]]
set ys_tank [rails {tankn tankp}]
set row_index 0
foreach order $p_rows {
    set names [concat D $order D]
    set widths {}
    foreach name $names {
        lappend widths [block_width [expr {$name eq "D" ? $p_dummy : $p_block}]]
    }
    set places [row_places $widths $block_gap $axis_gap]
    set height [block_height $p_block]
    set y [expr {$cursor - $height / 2.0}]
    set cursor [expr {$cursor - $height}]
    if {$row_index == 0} {
        set ys_vdd [rails {vdd}]
        set flip 0
    } else {
        set ys_tank [rails {tankn tankp}]
        set flip 1
    }
    set k 0
    foreach name $names x $places {
        set instance "[string tolower $name]_r${row_index}_$k"
        if {$name eq "D"} {
            set block [mos_block pfet_01v8_lvt $instance $x $y $p_dummy 1]
            hook $block $ys_vdd vdd vdd vdd vdd
        } else {
            set block [mos_block pfet_01v8_lvt $instance $x $y $p_block 0 $flip]
            set drain [expr {$name eq "MP1" ? "tankp" : "tankn"}]
            set gate [expr {$name eq "MP1" ? "tankn" : "tankp"}]
            hook $block [dict merge $ys_tank $ys_vdd] $gate vdd $drain vdd
        }
        widen [lindex [dict get $block fixed] 0] [lindex [dict get $block fixed] 2]
        incr k
    }
    incr row_index
}

# NMOS row: drains and gates up to the tank, sources down to the tail
set ys_above [rails {tankp tankn}]
set names [concat D [abba [expr {2 * $pair_n_blocks}] MN1 MN2] D]
set widths {}
foreach name $names {
    lappend widths [block_width [expr {$name eq "D" ? $n_dummy : $n_block}]]
}
set places [row_places $widths $block_gap $axis_gap]
set height [block_height $n_block]
set y [expr {$cursor - $height / 2.0}]
set cursor [expr {$cursor - $height}]
set ys_below [rails {vss tail}]
set k 0
foreach name $names x $places {
    set instance "n[string tolower $name]_$k"
    if {$name eq "D"} {
        set block [mos_block nfet_01v8_lvt $instance $x $y $n_dummy 1]
        hook $block $ys_below vss vss vss vss
    } else {
        set block [mos_block nfet_01v8_lvt $instance $x $y $n_block]
        set drain [expr {$name eq "MN1" ? "tankp" : "tankn"}]
        set gate [expr {$name eq "MN1" ? "tankn" : "tankp"}]
        hook $block [dict merge $ys_above $ys_below] $gate tail $drain vss
    }
    widen [lindex [dict get $block fixed] 0] [lindex [dict get $block fixed] 2]
    incr k
}

# Tail row: drains up to a tail rail of its own, gates to vbn
set ys_above [rails {tail}]
set names [concat D [lrepeat $tail_blocks MT] D]
set widths {}
foreach name $names {
    lappend widths [block_width [expr {$name eq "D" ? $t_dummy : $t_block}]]
}
set places [row_places $widths $block_gap $axis_gap]
set height [block_height $t_block]
set y [expr {$cursor - $height / 2.0}]
set cursor [expr {$cursor - $height}]
set ys_below [rails {vss vbn}]
set k 0
foreach name $names x $places {
    set instance "t[string tolower $name]_$k"
    if {$name eq "D"} {
        set block [mos_block nfet_01v8 $instance $x $y $t_dummy 1]
        hook $block $ys_below vss vss vss vss
    } else {
        set block [mos_block nfet_01v8 $instance $x $y $t_block]
        hook $block [dict merge $ys_above $ys_below] vbn vss tail vss
    }
    widen [lindex [dict get $block fixed] 0] [lindex [dict get $block fixed] 2]
    incr k
}
set pair_bottom $cursor
set pair_left $x_min
set pair_right $x_max

# ---------------------------------------------------------------------------
# MIM helper
# ---------------------------------------------------------------------------
# Places a cap_mim_m3_1 with its capm centred at (x, y). Returns
# {plate3 top4}: the bottom plate's metal3 box and the top plate's metal4
# box. The kit cell also brings the bottom plate up to a metal4 strip on its
# right, which nothing else may touch.
proc mim {instance x y size} {
    global mim_strap
    lassign $size width length
    # The top-plate contact is a strip down the middle, not the whole capm,
    # because Magic counts the metal4 over the capm as coupling to the
    # bottom plate, which the top plate shields in silicon.
    set coverage [expr {int(ceil(100.0 * $mim_strap / ($width - 0.4)))}]
    set fixed [device cap_mim_m3_1 $instance 0 0 w $width l $length ccov [expr {min($coverage, 100)}]]
    # capm sits 0.2 um inside the cell's left edge; the bottom-plate strip
    # takes the right
    set cap_left [expr {[lindex $fixed 0] + 0.2}]
    set dx [expr {$x - ($cap_left + $width / 2.0)}]
    shift $instance $dx $y
    set plate [list [expr {$x - $width / 2.0 - 0.2}] [expr {$y - $length / 2.0 - 0.2}] \
                    [expr {$x + $width / 2.0 + 1.66}] [expr {$y + $length / 2.0 + 0.2}]]
    set top [list [expr {$x - $width / 2.0 + 0.2}] [expr {$y - $length / 2.0 + 0.2}] \
                  [expr {$x + $width / 2.0 - 0.2}] [expr {$y + $length / 2.0 - 0.2}]]
    return [list $plate $top]
}

# ---------------------------------------------------------------------------
# Varactor banks and padding
# ---------------------------------------------------------------------------
# The coupling MIMs and the padding sit in one row under a metal4 tank
# strap; each bank's four slices (levels 3 to 0) stand in a column under
# its MIM, and the gate resistor under the slices. The tankn side mirrors
# the tankp side.
set banks [list \
    [list A $slice_a $coupling_a $gate_res_a vtune] \
    [list B $slice_b $coupling_b $gate_res_b tune_b] \
    [list C $slice_c $coupling_c $gate_res_c tune_c]]

set cap_gap 4.0
set strap_height 2.0
set cursor [expr {$cursor - 2.0}]
set strap_y [expr {$cursor - $strap_height / 2.0}]
set cursor [expr {$cursor - $strap_height - 2.5}]

set tallest 0.0
foreach bank $banks { set tallest [expr {max($tallest, [lindex $bank 2 1])}] }
set tallest [expr {max($tallest, [lindex $padding_cap 1])}]
set mim_y [expr {$cursor - $tallest / 2.0 - 0.6}]
set cursor [expr {$cursor - $tallest - 2.7}]

# x centres from the axis outward: padding, then banks A, B, C
set edge [expr {$axis_gap + 1.0}]
set pad_x [expr {$edge + [lindex $padding_cap 0] / 2.0 + 0.7}]
set edge [expr {$pad_x + [lindex $padding_cap 0] / 2.0 + 1.4 + $cap_gap}]
set bank_x {}
foreach bank $banks {
    set width [expr {max([lindex $bank 2 0] + 1.4, [block_width [lindex $bank 1]])}]
    lappend bank_x [expr {$edge + $width / 2.0}]
    set edge [expr {$edge + $width + $cap_gap}]
}
set varactor_right [expr {$edge + 2.0}]

# tank straps
foreach side {-1 1} {
    set bus [expr {$side * ($bus_inner + $bus_outer) / 2.0}]
    rect metal4 [expr {$side * $bus_inner}] [expr {$strap_y - $strap_height / 2.0}] \
        [expr {$side * ($varactor_right - 6.0)}] [expr {$strap_y + $strap_height / 2.0}]
}

# padding: CPAD1 top plate on tankp, CPAD2 top plate on tankn; each bottom
# plate crosses the axis on metal3 to the other bus
foreach side {-1 1} instance {cpad1 cpad2} {
    set x [expr {$side * $pad_x}]
    lassign [mim $instance $x $mim_y $padding_cap] plate top
    rect metal4 [expr {$x - $mim_strap / 2.0}] [lindex $top 3] [expr {$x + $mim_strap / 2.0}] $strap_y
    set y [expr {$mim_y + $side * 2.0}]
    set far [expr {-$side * ($bus_inner + $bus_outer) / 2.0}]
    rect metal3 $x [expr {$y - 0.5}] $far [expr {$y + 0.5}]
    via3 $far $y
    widen [lindex $plate 0] [lindex $plate 2]
}

# slice rows, levels 3 to 0 from the top; each slice's source and drain
# go to its row's level rail, its well to whichever level rail the
# netlist names
set slice_tallest 0.0
foreach bank $banks { set slice_tallest [expr {max($slice_tallest, [block_height [lindex $bank 1]])}] }
set slice_top [expr {$cursor - 1.0}]
set columns {}
set slices {}
set ys_levels {}
foreach level {3 2 1 0} {
    set y [expr {$cursor - 1.5 - $slice_tallest / 2.0}]
    set cursor [expr {$cursor - 1.5 - $slice_tallest}]
    set ys_levels [dict merge $ys_levels [rails lvl$level]]
    foreach bank $banks x $bank_x {
        lassign $bank name size
        foreach side {-1 1} suffix {p n} {
            set instance "M$name[string toupper $suffix]$level"
            lassign [device_nets vco_varactor $instance] drain gate source well
            if {$drain ne $source || $drain ne "lvl$level"} {
                error "$instance: source and drain must both be on lvl$level"
            }
            set block [mos_block pfet_01v8_lvt [string tolower $instance] [expr {$side * $x}] $y $size 1]
            lappend slices [list $block $drain $well $name$suffix]
            dict set columns $name$suffix [lindex [dict get $block gate] 0]
        }
    }
}
# A well drop that passes other rows runs along their well columns, so
# every slice in a column must then share the well net.
foreach entry $slices {
    lassign $entry block drain well column
    foreach other $slices {
        if {[lindex $other 3] eq $column && [lindex $other 2] ne $well && $well ne $drain} {
            error "slices of column $column have different wells"
        }
    }
    hook $block $ys_levels "" $drain $drain $well
}

# gate resistors, then the coupling MIMs joined to the gate columns
set res_height 0.0
foreach bank $banks { set res_height [expr {max($res_height, [lindex $bank 3 1] + 6.0)}] }
set res_y [expr {$cursor - 1.5 - $res_height / 2.0}]
set cursor [expr {$cursor - 3.0 - $res_height}]
set ys_res [rails {vtune tune_b tune_c mid}]
set res_names {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

foreach bank $banks x $bank_x {
    lassign $bank name size coupling gate_res tune
    lassign $gate_res res_width res_length
    set model "res_high_po_[dict get $res_names $res_width]"
    foreach side {-1 1} suffix {p n} {
        set column [dict get $columns $name$suffix]
        set instance "r[string tolower $name]$suffix"
        device $model $instance $column $res_y l $res_length
        set pad [expr {$res_length / 2.0 + 1.0}]
        rect metal1 [expr {$column - 0.15}] [expr {$res_y + $pad}] [expr {$column + 0.15}] [expr {$slice_top + 1.0}]
        drop_m1 $column [expr {$res_y - $pad}] [dict get $ys_res $tune]

        set instance "c[string tolower $name]$suffix"
        lassign [mim $instance [expr {$side * $x}] $mim_y $coupling] plate top
        set x_top [expr {$side * $x}]
        rect metal4 [expr {$x_top - $mim_strap / 2.0}] [lindex $top 3] [expr {$x_top + $mim_strap / 2.0}] $strap_y
        set y_join [expr {$slice_top + 0.6}]
        via1 $column $y_join
        via2 $column $y_join
        rect metal3 $column [expr {$y_join - 0.2}] $x_top [expr {$y_join + 0.2}]
        rect metal3 [expr {$x_top - 0.5}] $y_join [expr {$x_top + 0.5}] [expr {[lindex $plate 1] + 0.5}]
        widen [lindex $plate 0] [lindex $plate 2]
    }
}

# bank enables: transmission gates to vtune and mid
set gate_names {
    {B 1 nfet_01v8 vtune enb   tune_b vss}
    {B 2 pfet_01v8 tune_b enb_n vtune vdd}
    {B 3 nfet_01v8 mid enb_n tune_b vss}
    {B 4 pfet_01v8 tune_b enb mid vdd}
    {C 1 nfet_01v8 vtune enc   tune_c vss}
    {C 2 pfet_01v8 tune_c enc_n vtune vdd}
    {C 3 nfet_01v8 mid enc_n tune_c vss}
    {C 4 pfet_01v8 tune_c enc mid vdd}
}
set gate_height [expr {max([block_height $gate_n], [block_height $gate_p])}]
set y [expr {$cursor - $gate_height / 2.0}]
set cursor [expr {$cursor - $gate_height}]
set ys_gate [rails {vss vdd enb enb_n enc enc_n}]
set x [expr {-$varactor_right + 8.0}]
foreach entry $gate_names {
    lassign $entry bank number generator a gate b body
    set size [expr {$generator eq "nfet_01v8" ? $gate_n : $gate_p}]
    set block [mos_block $generator "mt[string tolower $bank]$number" $x $y $size]
    hook $block [dict merge $ys_res $ys_gate] $gate $a $b $body
    set x [expr {$x + [block_width $size] + $small_gap}]
    if {$number == 4} { set x [expr {max($x, $axis_gap + 4.0)}] }
}
widen [expr {-$varactor_right}] $varactor_right

# ---------------------------------------------------------------------------
# Switched array
# ---------------------------------------------------------------------------
# Each unit: the MIM with its top plate up to a metal4 tank strap, the
# switch under it (drain up to the bottom plate, source and tap to vss,
# gate to its sw rail) and the snaked drain-bias resistor beside the
# switch (one end to the bottom plate, the other to its off rail). A dummy
# unit is a MIM and a switch with every terminal on vss.
lassign $unit_res res_width res_length
set res_model "res_high_po_[dict get $res_names $res_width]"
# Magic extracts a four-leg snake as its legs' sum less 3.77 um (the bends
# and contact ends, measured on the kit's generator), so the legs are
# stretched to the schematic's length, on the 0.01 um grid.
set snake_shortfall 3.77
if {$unit_res_legs != 4} { error "the snake shortfall is known for four legs only" }
set leg_length [expr {round(($res_length + $snake_shortfall) / $unit_res_legs * 100.0) / 100.0}]
set switch_width [block_width $unit_switch]
set switch_half [expr {($switch_width - 0.8) / 2.0}]
set switch_height [block_height $unit_switch]
# unit-relative places: switch guard ring from -4.9 um, resistor beside it
set switch_dx [expr {-4.9 + $switch_half}]
set res_dx [expr {$switch_dx + $switch_half + 3.2}]
set unit_pitch [expr {max($res_dx + 2.0 + 1.4 + 4.9 + 0.7, [lindex $unit_cap 0] + 1.86 + 1.2)}]
set unit_height [expr {max($switch_height, $leg_length + 3.0)}]

set row_number 0
foreach slots $array_rows {
    set bits {}
    foreach slot $slots { if {$slot ne "D" && [lsearch $bits $slot] < 0} { lappend bits $slot } }
    set bits [lsort $bits]
    set nets {vss}
    foreach bit $bits { lappend nets sw$bit }
    foreach bit $bits { lappend nets off$bit }

    set cursor [expr {$cursor - 2.0}]
    set strap_y [expr {$cursor - $strap_height / 2.0}]
    set cursor [expr {$cursor - $strap_height - 2.5}]
    set mim_y [expr {$cursor - [lindex $unit_cap 1] / 2.0 - 0.6}]
    set cursor [expr {$cursor - [lindex $unit_cap 1] - 1.2 - 2.0}]
    set device_y [expr {$cursor - $unit_height / 2.0}]
    set cursor [expr {$cursor - $unit_height}]
    set ys [rails $nets]

    set active_outer $axis_gap
    foreach side {-1 1} suffix {p n} {
        set column 0
        foreach slot $slots {
            set ux [expr {$side * ($axis_gap + 1.5 + ($column + 0.5) * $unit_pitch)}]
            set name "u${suffix}${row_number}_${column}"
            lassign [mim c$name $ux $mim_y $unit_cap] plate top
            set block [mos_block nfet_01v8 m$name [expr {$ux + $switch_dx}] $device_y $unit_switch]
            lassign [dict get $block b] drains y_drain
            # drains and the resistor's near end meet on a metal3 bar under
            # the bottom plate
            set y_bar [expr {[lindex $plate 1] - 1.6}]
            foreach place $drains {
                via2 $place $y_drain
                rect metal3 [expr {$place - 0.2}] $y_drain [expr {$place + 0.2}] $y_bar
            }
            set bar_right [expr {$slot eq "D" ? [lindex $drains end] : $ux + $res_dx - 1.245}]
            rect metal3 [expr {[lindex $drains 0] - 0.2}] [expr {$y_bar - 0.3}] \
                [expr {$bar_right + 0.2}] [expr {$y_bar + 0.3}]
            rect metal3 [expr {$ux - 1.0}] $y_bar [expr {$ux + 1.0}] [expr {[lindex $plate 1] + 0.5}]
            if {$slot eq "D"} {
                hook $block $ys vss vss vss vss
                # top plate to the bottom plate, above the capm
                set y_tie [expr {[lindex $top 3] + 1.7}]
                rect metal4 [expr {$ux - 1.0}] [lindex $top 3] [expr {$ux + 1.0}] [expr {$y_tie + 0.3}]
                rect metal3 [expr {$ux - 1.0}] [lindex $plate 3] [expr {$ux + 1.0}] [expr {$y_tie + 0.3}]
                via3 $ux $y_tie
            } else {
                hook $block $ys sw$slot vss "" vss
                set res_x [expr {$ux + $res_dx}]
                device $res_model r$name $res_x $device_y l $leg_length nx $unit_res_legs snake 1
                # the snake ends in two contacts at its foot, 1.245 um either side
                set pad_y [expr {$device_y - $leg_length / 2.0 + 1.08}]
                foreach end {-1 1} {
                    centred_box [expr {$res_x + $end * 1.245}] $pad_y 0.095 0.8
                    sky130::mcon_draw
                }
                set near [expr {$res_x - 1.245}]
                via1 $near $pad_y
                via2 $near $pad_y
                rect metal3 [expr {$near - 0.2}] $pad_y [expr {$near + 0.2}] $y_bar
                drop_m1 [expr {$res_x + 1.245}] $pad_y [dict get $ys off$slot]
                rect metal4 [expr {$ux - $mim_strap / 2.0}] [lindex $top 3] [expr {$ux + $mim_strap / 2.0}] $strap_y
                set active_outer [expr {max($active_outer, abs($ux) + 1.0)}]
            }
            widen [expr {$ux - $unit_pitch / 2.0}] [expr {$ux + $unit_pitch / 2.0}]
            incr column
        }
    }
    foreach side {-1 1} {
        rect metal4 [expr {$side * $bus_inner}] [expr {$strap_y - $strap_height / 2.0}] \
            [expr {$side * $active_outer}] [expr {$strap_y + $strap_height / 2.0}]
    }
    incr row_number
}
set bottom $cursor

# ---------------------------------------------------------------------------
# Tank buses, rails, spines and ports
# ---------------------------------------------------------------------------
foreach side {-1 1} net {tankp tankn} {
    rect metal4 [expr {$side * $bus_inner}] [expr {$core_top + 2.0}] [expr {$side * $bus_outer}] $bottom
    port_label $net metal4 [expr {$side * ($bus_inner + $bus_outer) / 2.0}] [expr {$core_top + 1.0}]
}

set spine_nets {}
foreach entry $rails {
    lassign $entry net
    if {[lsearch $spine_nets $net] < 0} { lappend spine_nets $net }
}
set x_left [expr {$x_min - 2.0 - [llength $spine_nets] * $spine_pitch}]
set x_right [expr {$x_max + 1.0}]
set spine_x {}
set k 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$x_left + 0.5 + $k * $spine_pitch}]
    incr k
}

set labelled {}
foreach entry $rails {
    lassign $entry net y
    set half [expr {$rail_width / 2.0}]
    if {$net eq "tankp" || $net eq "tankn"} {
        # tank rails span the pair rows only
        rect metal2 [expr {$pair_left - 0.5}] [expr {$y - $half}] [expr {$pair_right + 0.5}] [expr {$y + $half}]
        set bus [expr {($net eq "tankp" ? -1 : 1) * ($bus_inner + $bus_outer) / 2.0}]
        rect metal3 [expr {$bus - 0.4}] [expr {$y - 0.4}] [expr {$bus + 0.4}] [expr {$y + 0.4}]
        via2 $bus $y
        via3 $bus $y
        continue
    }
    set spine [dict get $spine_x $net]
    rect metal2 [expr {$spine - 0.3}] [expr {$y - $half}] $x_right [expr {$y + $half}]
    via2 $spine $y
    dict lappend spine_span $net $y
}
dict for {net ys} $spine_span {
    set spine [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$spine - 0.25}] [expr {$low - 0.3}] [expr {$spine + 0.25}] [expr {$high + 0.3}]
    if {[lsearch {tail tune_b tune_c} $net] < 0} {
        port_label $net metal3 $spine $high
    }
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
select top cell
puts "vco_core: [format %.1f [expr {$x_right - $x_left}]] x [format %.1f [expr {$core_top + 2.0 - $bottom}]] um"
file mkdir $out_dir
cd $out_dir
save vco_core
gds write vco_core.gds

quit -noprompt
