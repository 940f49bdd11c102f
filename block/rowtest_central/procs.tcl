# ROW PAIRS
# Both outer rails of a double-height cell are VSS, so its origin must lie on a
# row drawn R0 (VSS at the bottom) with an MX row directly above it.
proc row_pairs {block} {
    set rows [lsort -command compare_rows [$block getRows]]
    set pairs {}
    foreach row [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        if {[$row getOrient] == "R0" && [$above getOrient] == "MX"
            && [[$above getBBox] yMin] == [[$row getBBox] yMax]} {
            lappend pairs $row
        }
    }
    if {[llength $pairs] < 2} {
        error "[$block getName] has [llength $pairs] R0 rows with an MX row above, and the usableshift cells need two"
    }
    return $pairs
}

proc compare_rows {first second} {
    expr {[[$first getBBox] yMin] - [[$second getBBox] yMin]}
}

# The shifters take the row pair nearest the middle and the other cells the pair below.
proc shifter_row {block} {
    set pairs [row_pairs $block]
    lindex $pairs [expr {[llength $pairs] / 2}]
}

proc plain_row {block} {
    set pairs [row_pairs $block]
    lindex $pairs [expr {[llength $pairs] / 2 - 1}]
}

# INSTANCES
proc usableshift_instances {block} {
    set found {}
    foreach inst [$block getInsts] {
        if {[string match us_* [[$inst getMaster] getName]]} {
            lappend found $inst
        }
    }
    lsort -command compare_names $found
}

proc compare_names {first second} {
    string compare [$first getName] [$second getName]
}

proc has_vddh {inst} {
    expr {[[$inst getMaster] findMTerm VDDH] != "NULL"}
}

# The VDDH bar of a master, as {layer x1 y1 x2 y2} in the master's own frame.
proc vddh_bar {master} {
    set boxes {}
    foreach mpin [[$master findMTerm VDDH] getMPins] {
        foreach box [$mpin getGeometry] {
            lappend boxes [list [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }
    if {[llength $boxes] != 1} {
        error "[$master getName] has [llength $boxes] VDDH pin shapes in its LEF, where one Metal2 bar is expected"
    }
    lindex $boxes 0
}

# The bar of a placed R0 instance in block coordinates.
proc placed_bar {inst} {
    lassign [vddh_bar [$inst getMaster]] layer x1 y1 x2 y2
    lassign [$inst getLocation] x y
    list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# PLACEMENT
proc site_snap {row x} {
    set width [[$row getSite] getWidth]
    set origin [[$row getBBox] xMin]
    expr {$origin + round(double($x - $origin) / $width) * $width}
}

proc place_fixed {inst row x} {
    set box [$row getBBox]
    set width [[$inst getMaster] getWidth]
    if {$x < [$box xMin] || $x + $width > [$box xMax]} {
        error "[$inst getName] at x = [ord::dbu_to_microns $x] um does not fit in row [$row getName]"
    }
    $inst setOrient R0
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
    puts "[$inst getName] ([[$inst getMaster] getName]) fixed at ([ord::dbu_to_microns $x], [ord::dbu_to_microns [$box yMin]]) R0 on [$row getName]"
}

# Cells of one row are kept this many sites apart, for pin access.
set row_gap_sites 4

# SPACING
# The space between two boxes {x1 y1 x2 y2}, negative where they overlap.
proc box_spacing {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx >= 0 && $dy >= 0} {
        return [expr {round(hypot($dx, $dy))}]
    }
    expr {max($dx, $dy)}
}

# The least spacing from a bar to any of the shapes, which must be at least the layer's.
proc nearest_shape {bar shapes least} {
    if {$shapes == {}} {
        error "no shape to measure against the bar"
    }
    set nearest [tcl::mathfunc::min {*}[lmap shape $shapes {box_spacing $bar $shape}]]
    if {$nearest < $least} {
        error "a shape lies [ord::dbu_to_microns $nearest] um from the VDDH bar, below the [ord::dbu_to_microns $least] um spacing"
    }
    return $nearest
}

# VIAS
# Of {width name} pairs, the narrowest, and by name where widths are equal.
proc narrowest {candidates} {
    if {$candidates == {}} {
        error "no via to choose from"
    }
    lindex [lsort -integer -index 0 [lsort -index 1 $candidates]] 0
}

# The kit's one-cut vias between two layers, as {width name via} with the width of the lower shape.
proc one_cut_vias {tech lower upper} {
    set found {}
    foreach via [$tech getVias] {
        if {[$via getBottomLayer] != $lower || [$via getTopLayer] != $upper} {
            continue
        }
        set cuts 0
        set width ""
        foreach box [$via getBoxes] {
            set layer [$box getTechLayer]
            if {[$layer getType] == "CUT"} {
                incr cuts
            } elseif {$layer == $lower} {
                set width [$box getDX]
            }
        }
        if {$cuts == 1 && $width != ""} {
            lappend found [list $width [$via getName] $via]
        }
    }
    if {$found == {}} {
        error "the tech LEF has no one-cut via from [$lower getName] to [$upper getName]"
    }
    return $found
}

# PORT DOMAINS
# domains.toml holds one line, high = ["PORT", ...], naming the 3.3 V ports.
proc high_ports {path} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set ports {}
    set found 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text == ""} {
            continue
        }
        if {![regexp {^high\s*=\s*\[(.*)\]$} $text -> listed] || $found} {
            error "$path:$number: expected one line high = \[\"PORT\", ...\], found: $line"
        }
        set found $number
        foreach item [split $listed ,] {
            set item [string trim $item]
            if {$item == ""} {
                continue
            }
            if {![regexp {^"([A-Za-z_][A-Za-z0-9_]*)"$} $item -> port]} {
                error "$path:$number: $item is not a quoted port name"
            }
            lappend ports $port
        }
    }
    if {!$found} {
        error "$path: no line high = \[\"PORT\", ...\] naming the 3.3 V ports"
    }
    if {$ports == {}} {
        error "$path:$found: high names no port"
    }
    return $ports
}
