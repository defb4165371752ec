# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl
# Writes build/layout/cdac_array.mag, and a GDS copy beside it for the plot.

# GRID
# 14 x 14 cells at 8 um: the outer ring holds dummies, the 12 x 12 inside both sides.
# P rows exit to the left edge, N rows are the mirror image and exit to the right.
set pitch 8.0
set cells 14
set width [expr {$pitch * $cells}]

# Unit capm is 4.85 x 4.85 um; its top edge sits 1.65 um below the cell's top edge,
# which leaves the gap between rows for the top-plate strips.
set unit 4.85
set capm_top 6.35
set plate_margin 0.14
set track_base 1.6
set track_pitch 0.42
set tab_left 6.45
set tab_right 6.92

# Cell codes: MSB bits 9..5, S sampling unit, B bridge, LSB bits 4..0, T trim bits, D dummy.
# Each MSB unit of a side has a partner of the same bit at the point reflection about the
# array centre (bit 5 pairs with S). The trim units sit inside the ring on the side's own edge,
# so that their tracks pass under no other plate.
# A row may name its met2 tracks from the bottom; a trim track then has VSS guards on both
# sides, because a floating trim plate would otherwise follow its driven neighbours.
set p_rows {
    0  {4 3 4 2 4 3 4 1 4 3 4 2} {}
    2  {T3 T3 T2 T1 T0 4 9 8 B 8 9 D} {t3 g1 t2 g2 t1 g3 t0 vss b4 b9 b8}
    4  {9 8 9 7 9 6 5 9 7 9 8 9} {}
    7  {9 8 9 7 9 S 6 9 7 9 8 9} {}
    9  {D 9 8 D 8 9 3 4 2 4 3 4} {}
    11 {4 3 4 2 4 3 4 1 4 3 4 0} {}
}

# Bridge and trim sizes from the schematic, drawn with W along x as Magic extracts it.
set netlist [open circuit/cdac_array.spice]
set schematic [read $netlist]
close $netlist
foreach code {B T2 T1 T0} instance {XCpb XCpt2 XCpt1 XCpt0} {
    if {![regexp "$instance \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1 W=(\\S+) L=(\\S+)" $schematic -> w h]} {
        error "no $instance in circuit/cdac_array.spice"
    }
    dict set sizes $code [list $w $h]
}
if {[lindex [dict get $sizes B] 1] != $unit} { error "the bridge must be one unit high" }

# Edge trunks on met1, innermost first, under a VSS plane on met3 that keeps the top-plate strips
# off them; the g trunks are VSS guards beside the trim trunks.
set trunks {vss b9 b8 b7 b6 b5 s b4 b3 b2 b1 b0 g0 t3 g1 t2 g2 t1 g3 t0}
set trunk_pitch 0.8
set trunk_width 0.4
set trunk_start -1.5

# GEOMETRY
set mirror 0

proc um {value} { return [format %.3fum $value] }

# The box, reflected about the array's vertical axis while mirror is set.
proc set_box {x1 y1 x2 y2} {
    global mirror width
    if {$mirror} {
        set left [expr {$width - $x2}]
        set x2 [expr {$width - $x1}]
        set x1 $left
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc place_label {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# One MIM capacitor in the cell at (x0, y0); returns its capm box.
proc capacitor {x0 y0 w h} {
    global capm_top plate_margin pitch
    set x1 [expr {$x0 + 0.005 * round(($pitch - $w) / 0.01)}]
    set x2 [expr {$x1 + $w}]
    set y2 [expr {$y0 + $capm_top}]
    set y1 [expr {$y2 - $h}]
    rect m3 [expr {$x1 - $plate_margin}] [expr {$y1 - $plate_margin}] [expr {$x2 + $plate_margin}] [expr {$y2 + $plate_margin}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect m4 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc track_y {y0 track} {
    global track_base track_pitch
    return [expr {$y0 + $track_base + $track_pitch * $track}]
}

# Bottom plate down to its met2 track: a met3 tab beside the plate, clear of the capm.
proc bottom_tab {x0 y0 box track} {
    global tab_left tab_right plate_margin
    lassign $box x1 y1 x2 y2
    set ty [track_y $y0 $track]
    set plate_right [expr {$x2 + $plate_margin}]
    set left [expr {min($x0 + $tab_left, $plate_right - 0.1)}]
    set right [expr {max($x0 + $tab_right, $plate_right + 0.47)}]
    set bottom [expr {min($ty - 0.2, $y1)}]
    set top [expr {max($ty + 0.2, $y1 + 0.6)}]
    rect m3 $left $bottom $right $top
    rect via2 [expr {$right - 0.38}] [expr {$ty - 0.14}] [expr {$right - 0.1}] [expr {$ty + 0.14}]
    return [expr {$right - 0.24}]
}

# Top plate of a dummy shorted to its own bottom plate.
proc shorted_dummy {x0 y0} {
    global unit tab_left tab_right capm_top
    set box [capacitor $x0 $y0 $unit $unit]
    set ym [expr {$y0 + $capm_top - $unit / 2}]
    rect m3 [expr {$x0 + $tab_left}] [expr {$ym - 0.3}] [expr {$x0 + $tab_right}] [expr {$ym + 0.3}]
    rect via3 [expr {$x0 + $tab_left + 0.07}] [expr {$ym - 0.16}] [expr {$x0 + $tab_left + 0.39}] [expr {$ym + 0.16}]
    rect m4 [expr {$x0 + 5.0}] [expr {$ym - 0.3}] [expr {$x0 + $tab_right}] [expr {$ym + 0.3}]
    return $box
}

# Strips in the gaps between rows: a row's Y strip lies just below it, its X strip just above,
# with a VSS guard above the X strip.
proc y_strip_span {y0} { return [list [expr {$y0 + 0.15}] [expr {$y0 + 0.65}]] }
proc x_strip_span {y0} { return [list [expr {$y0 + 6.75}] [expr {$y0 + 7.25}]] }
proc guard_span {y0} { return [list [expr {$y0 + 7.55}] [expr {$y0 + 7.85}]] }

# DRAWING
cellname rename (UNNAMED) cdac_array
snap internal

# DUMMY RING
for {set i 0} {$i < $cells} {incr i} {
    foreach {col row} [list 0 $i [expr {$cells - 1}] $i $i 0 $i [expr {$cells - 1}]] {
        set mirror [expr {$col == $cells - 1}]
        set x0 [expr {($mirror ? 0 : $col) * $pitch}]
        shorted_dummy $x0 [expr {$row * $pitch}]
    }
}
set mirror 0
for {set i 0} {$i < $cells - 1} {incr i} {
    set a [expr {$i * $pitch}]
    foreach x0 [list 0 [expr {($cells - 1) * $pitch}]] {
        rect m3 [expr {$x0 + 2.0}] [expr {$a + 6.0}] [expr {$x0 + 6.0}] [expr {$a + $pitch + 2.0}]
    }
    foreach y0 [list 0 [expr {($cells - 1) * $pitch}]] {
        rect m3 [expr {$a + 6.0}] [expr {$y0 + 2.0}] [expr {$a + $pitch + 2.0}] [expr {$y0 + 5.5}]
    }
}

proc net_of {code side} {
    switch -glob -- $code {
        D  { return [list vss vss] }
        S  { return [list y$side s$side] }
        B  { return [list y$side x$side] }
        T? { return [list x$side t$side[string index $code 1]] }
        default {
            if {$code >= 5} { return [list y$side b$side$code] }
            return [list x$side b$side$code]
        }
    }
}

proc trunk_x {net} {
    global trunks trunk_pitch trunk_start
    set k [lsearch -exact $trunks $net]
    if {$k < 0} { error "no trunk for $net" }
    return [expr {$trunk_start - $trunk_pitch * $k}]
}

# SIDES
set x_rows [dict create]
set y_rows [dict create]
foreach side {p n} {
    set mirror [expr {$side eq "n"}]
    set plane_left [expr {$trunk_start - $trunk_pitch * [llength $trunks] - 0.2}]
    set x_trunk [expr {$plane_left - 0.6}]
    set y_trunk [expr {$x_trunk - 4.0}]
    set y_strips {}
    set reaches [dict create vss 5.0 x 0 y 0]
    foreach {row codes tracks} $p_rows {
        if {$side eq "n"} { set row [expr {$row < 6 ? $row + 1 : $row - 1}] }
        set y0 [expr {($row + 1) * $pitch}]
        set reach [dict create]
        set y_reach 0
        set x_reach 0
        for {set c 0} {$c < 12} {incr c} {
            set code [lindex $codes $c]
            set x0 [expr {($c + 1) * $pitch}]
            lassign [net_of $code $side] top bottom
            set net [string map [list $side ""] $bottom]
            if {$code eq "D"} { set net vss }
            if {$code ne "B" && [lsearch -exact $tracks $net] < 0} { lappend tracks $net }
            set track [lsearch -exact $tracks $net]
            set xm [expr {$x0 + $pitch / 2}]
            if {$code eq "D"} {
                set box [shorted_dummy $x0 $y0]
            } else {
                lassign [expr {[dict exists $sizes $code] ? [dict get $sizes $code] : [list $unit $unit]}] w h
                set box [capacitor $x0 $y0 $w $h]
            }
            lassign $box x1 y1 x2 y2
            if {$code eq "B"} {
                # The bridge's bottom plate goes straight up to the X strip, off the met2 tracks.
                lassign [x_strip_span $y0] s1 s2
                set right [expr {$x2 + 0.95}]
                rect m3 [expr {$x2 + $plate_margin - 0.1}] [expr {$y2 - 0.9}] $right [expr {$y2 + $plate_margin}]
                rect via3 [expr {$right - 0.4}] [expr {$y2 - 0.8}] [expr {$right - 0.08}] [expr {$y2 - 0.48}]
                rect m4 [expr {$right - 0.45}] [expr {$y2 - 0.85}] $right $s2
                set x_reach $right
            } else {
                dict set reach $net [bottom_tab $x0 $y0 $box $track]
            }
            if {$top eq "y$side"} {
                lassign [y_strip_span $y0] s1 s2
                rect m4 [expr {$xm - 1.0}] $s1 [expr {$xm + 1.0}] [expr {$y1 + 0.5}]
                set y_reach [expr {$xm + 1.0}]
            } elseif {$top eq "x$side"} {
                lassign [x_strip_span $y0] s1 s2
                rect m4 [expr {$xm - 1.0}] [expr {$y2 - 0.5}] [expr {$xm + 1.0}] $s2
                set x_reach [expr {max($x_reach, $xm + 1.0)}]
            }
        }
        if {[llength $tracks] > 12} { error "row $row has [llength $tracks] bottom nets" }

        # Bottom-plate tracks on met2, from the furthest tab to the net's trunk.
        foreach net $tracks {
            set ty [track_y $y0 [lsearch -exact $tracks $net]]
            if {[string match g* $net]} {
                set xt [trunk_x vss]
                set ve [dict get $reach [lindex $tracks [expr {[lsearch -exact $tracks $net] - 1}]]]
            } else {
                set xt [trunk_x $net]
                set ve [expr {[dict get $reach $net] + 0.2}]
                dict set reaches $net [expr {max(([dict exists $reaches $net] ? [dict get $reaches $net] : 0), $ty + 0.3)}]
            }
            rect m2 [expr {$xt - 0.25}] [expr {$ty - 0.14}] $ve [expr {$ty + 0.14}]
            rect via1 [expr {$xt - 0.13}] [expr {$ty - 0.13}] [expr {$xt + 0.13}] [expr {$ty + 0.13}]
        }

        # Top-plate strips on met4; X drops to its met3 trunk, Y runs on to its met4 trunk.
        if {$x_reach > 0} {
            lassign [x_strip_span $y0] s1 s2
            rect m4 [expr {$x_trunk - 0.8}] $s1 $x_reach $s2
            rect via3 [expr {$x_trunk - 0.56}] [expr {$s1 + 0.09}] [expr {$x_trunk - 0.24}] [expr {$s1 + 0.41}]
            dict set reaches x [expr {$s2 + 0.3}]
            dict set x_rows $row $side
        }
        if {$y_reach > 0} {
            lassign [y_strip_span $y0] s1 s2
            rect m4 [expr {$y_trunk - 1.0}] $s1 $y_reach $s2
            lappend y_strips [list $y0 $y_reach]
            dict set reaches y [expr {$s2 + 0.3}]
            dict set y_rows $row $side
        }
    }
    dict set side_reaches $side $reaches
    dict set side_strips $side $y_strips
}

# Every trunk, the X and Y trunks and the Y trunk's shield run to the same height on both sides.
# The N rows sit one pitch off the P rows, so each side's own top would differ by a row.
set reaches [dict get $side_reaches p]
dict for {net top} [dict get $side_reaches n] {
    dict set reaches $net [expr {max($top, [dict get $reaches $net])}]
}
set shield_high -2.0
foreach strip [concat [dict get $side_strips p] [dict get $side_strips n]] {
    set shield_high [expr {max($shield_high, [lindex $strip 0] + 1.2)}]
}

foreach side {p n} {
    set mirror [expr {$side eq "n"}]
    set plane_left [expr {$trunk_start - $trunk_pitch * [llength $trunks] - 0.2}]
    set x_trunk [expr {$plane_left - 0.6}]
    set y_trunk [expr {$x_trunk - 4.0}]

    # TRUNKS
    set bottom -2.0
    set guard_top 0
    foreach net $trunks {
        if {[string match t* $net]} { set guard_top [expr {max($guard_top, [dict get $reaches $net] + 1.0)}] }
    }
    foreach net $trunks {
        set xt [trunk_x $net]
        set top [expr {[string match g* $net] ? $guard_top : [dict get $reaches $net]}]
        rect m1 [expr {$xt - $trunk_width / 2}] $bottom [expr {$xt + $trunk_width / 2}] $top
        if {[string match g* $net] || $net eq "vss"} {
            rect via1 [expr {$xt - 0.13}] -1.13 [expr {$xt + 0.13}] -0.87
            continue
        }
        place_label [string index $net 0]$side[string range $net 1 end] metal1 [expr {$xt - $trunk_width / 2}] $bottom [expr {$xt + $trunk_width / 2}] [expr {$bottom + 0.5}]
    }
    rect m2 [expr {[trunk_x g3] - 0.25}] -1.14 [expr {[trunk_x vss] + 0.25}] -0.86
    set tie [expr {[trunk_x vss] - $trunk_pitch / 2}]
    rect via2 [expr {$tie - 0.14}] -1.14 [expr {$tie + 0.14}] -0.86
    rect m3 $plane_left -1.5 0.2 [expr {$width + 1.0}]
    rect m3 0.0 2.0 1.6 5.0
    rect m3 [expr {$x_trunk - 0.8}] $bottom $x_trunk [dict get $reaches x]
    place_label x$side metal3 [expr {$x_trunk - 0.8}] $bottom $x_trunk [expr {$bottom + 0.5}]
    set top [dict get $reaches y]
    rect m4 [expr {$y_trunk - 1.0}] $bottom $y_trunk $top
    place_label y$side metal4 [expr {$y_trunk - 1.0}] $bottom $y_trunk [expr {$bottom + 0.5}]

    # SHIELD
    # Grounded met5 over the Y trunk; the bands over the Y strips follow below.
    rect m5 [expr {$y_trunk - 1.3}] $bottom [expr {$y_trunk + 0.3}] $shield_high
}
set mirror 0
place_label vss metal3 2.0 2.0 6.0 5.0

# SHIELD BANDS
# Grounded met5 over every Y strip, tied to the ring's dummy top plates at both ends. Every gap
# gets its band across both trunk regions, whether it holds a Y strip or not, because the band's
# edge loads the X strip below it and would otherwise load only the X strips of some rows.
set band_left [expr {$y_trunk - 1.3}]    ;# unmirrored, alike for both sides
for {set row 0} {$row <= $cells - 2} {incr row} {
    set y0 [expr {($row + 1) * $pitch}]
    set mid [expr {$y0 + 0.4}]
    rect m5 $band_left [expr {$mid - 0.8}] [expr {$width - $band_left}] [expr {$mid + 0.8}]
    foreach x0 [list 0 [expr {$width - $pitch}]] {
        rect m5 [expr {$x0 + 2.0}] $mid [expr {$x0 + 6.0}] [expr {$y0 + 5.0}]
        rect via4 [expr {$x0 + 4.0 - 0.59}] [expr {$y0 + 3.4}] [expr {$x0 + 4.0 + 0.59}] [expr {$y0 + 4.58}]
    }
}

# GUARDS
# Every gap between rows, and between the ring and the first and last rows, holds a VSS guard,
# so that every X strip has one above it and every Y strip one below, whatever the side of the
# neighbouring row. This keeps an X strip off the other side's Y strip and loads both sides
# alike. A guard leaves its gap through the ring column that the X strip does not cross on one
# end, upward, and through the other going down, each time to a ring dummy; in a gap without an
# X strip the Y strip of the row above takes its place.
for {set row -1} {$row < 12} {incr row} {
    set y0 [expr {($row + 1) * $pitch}]
    lassign [guard_span $y0] g1 g2
    rect m4 2.0 $g1 [expr {$width - 2.0}] $g2
    if {[dict exists $x_rows $row]} {
        set low_side [dict get $x_rows $row]
    } elseif {[dict exists $y_rows [expr {$row + 1}]]} {
        set low_side [expr {[dict get $y_rows [expr {$row + 1}]] eq "p" ? "n" : "p"}]
    } else {
        set low_side p
    }
    set up_x [expr {$low_side eq "p" ? 3.0 : $width - 5.0}]
    set down_x [expr {$low_side eq "p" ? $width - 5.0 : 3.0}]
    rect m4 $up_x $g1 [expr {$up_x + 2.0}] [expr {$y0 + $pitch + 2.0}]
    rect m4 $down_x [expr {$y0 + 6.0}] [expr {$down_x + 2.0}] $g2
}

# PORTS
set order {}
foreach side {p n} {
    lappend order y$side x$side
    foreach bit {9 8 7 6 5 4 3 2 1 0} { lappend order b$side$bit }
    lappend order s$side t${side}3 t${side}2 t${side}1 t${side}0
}
lappend order vss
set index 1
foreach name $order {
    select clear
    findlabel $name
    port make $index
    incr index
}

select top cell
file mkdir build/layout
save build/layout/cdac_array.mag
gds write build/layout/cdac_array.gds
drc catchup
puts "drc: [drc listall count total]"
quit -noprompt
