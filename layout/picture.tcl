# Layout pictures for the docs, plotted by Magic in batch: the power stage with
# ramp_driver and switch_array side by side, and each other leaf alone

set scratch build/scratch_picture
set width 1000
set leaf_width 500
set leaves {level_shifter bias_mirror pg_comparator oc_sense}
set margin 20
set gap 4.0

# Palette, white background
set palette {
    well      {235 232 190} {nwell}
    ndiff     {110 200 110} {ndiff mvndiff ndiffc mvndiffc nsubdiff mvnsubdiff nsubdiffcont mvnsubdiffcont
                             ndiode mvndiode ndiodec mvndiodec nndiode nndiodec ndiffres mvndiffres}
    pdiff     {215 175 120} {pdiff mvpdiff pdiffc mvpdiffc psubdiff mvpsubdiff psubdiffcont mvpsubdiffcont
                             pdiode mvpdiode pdiodec mvpdiodec pdiffres mvpdiffres}
    gate      {190 105  80} {nmos pmos nnmos mvnmos mvpmos mvnnmos nmoslvt pmoslvt pmosmvt pmoshvt
                             varactor mvvaractor varactorhvt}
    poly      {225 100 100} {poly polycont xpolycontact npolyres ppolyres xpolyres rmp}
    li        {185 165 235} {locali rlocali viali}
    metal1    {110 150 245} {metal1 rmetal1 via1}
    metal2    {225 120 210} {metal2 rmetal2 via2}
    metal3    { 90 200 200} {metal3 rmetal3 via3}
    mim       {245 175  70} {mimcap mimcapcontact mimcap2 mimcap2contact}
    metal4    {150 215  90} {metal4 rmetal4 via4}
    metal5    {240 215  80} {metal5 rmetal5 mrdlcontact}
}

file mkdir $scratch

# Plot styles
# Under the null display Magic loads no colour map, so the kit's plot section (which borrows the
# display styles) paints nothing. We reload a copy of the tech file whose plot section points at
# our own colour map and style file instead.
set colours [open $scratch/picture.cmap w]
set styles [open $scratch/picture.dstyle w]
set section "plot\n style pnm\n  color [file normalize $scratch/picture.cmap]\n"
append section "  dstyle [file normalize $scratch/picture.dstyle]\n"

# The style reader expects the old raster format, with a blank line before the header
puts $styles "\ndisplay_styles 7"
puts $colours "255 255 255"
set index 1
foreach {style colour types} $palette {
    puts $colours $colour
    puts $styles "$index 7 $index 0 solid 0 - $style"
    foreach type $types {
        append section "  draw $type $style\n"
    }
    incr index
}
append section "end"
close $colours
close $styles

set source [open [tech filename]]
set text [read $source]
close $source
set start [expr {[string first "\nplot\n" $text] + 1}]
set stop [expr {[string first "\nend\n" $text $start] + 3}]
set tech [open $scratch/picture.tech w]
puts -nonewline $tech [string replace $text $start $stop $section]
close $tech
tech load $scratch/picture.tech -noprompt

# View cell
units internal
snap internal
foreach cell [concat ramp_driver switch_array $leaves] {
    gds read build/layout/$cell.gds
}

proc outline {cell} {
    load $cell
    select top cell
    set bounds [box values]
    findlabel gate
    return [list $bounds [box values]]
}

lassign [outline ramp_driver] ramp ramp_gate
lassign [outline switch_array] array array_gate
lassign $ramp rx1 ry1 rx2 ry2
lassign $array ax1 ay1 ax2 ay2
set gate_y [expr {([lindex $ramp_gate 1] + [lindex $ramp_gate 3]) / 2 - $ry1}]
set spine_bottom [expr {[lindex $array_gate 1] - $ay1}]
set spine_top [expr {[lindex $array_gate 3] - $ay1}]

# Tops aligned, then nudged so the ramp driver's gate pin stays level with the array's gate spine
set y [expr {($ry2 - $ry1) - ($ay2 - $ay1)}]
if {$gate_y > $y + $spine_top} {
    set y [expr {$gate_y - $spine_top}]
} elseif {$gate_y < $y + $spine_bottom} {
    set y [expr {$gate_y - $spine_bottom}]
}

# The gap is in um and box values are in 5 nm units
set x [expr {$rx2 - $rx1 + round($gap * 200)}]

load power_stage -force
box 0 0 0 0
getcell ramp_driver
box $x $y $x $y
getcell switch_array

# Plot the cell in the layout window, pad it with a white margin and write
# it as an uncompressed-filter PNG
proc chunk {type body} {
    set crc [zlib crc32 $type$body]
    return [binary format I [string length $body]]$type$body[binary format I $crc]
}

proc write_picture {cell picture width} {
    global scratch margin
    load $cell
    select top cell
    expand
    set pnm $scratch/$cell.pnm
    file delete $pnm $picture
    plot pnm $pnm [expr {$width - 2 * $margin}]

    set file [open $pnm rb]
    set data [read $file]
    close $file
    regexp {^P6\s+(\d+)\s+(\d+)\s+255\s} $data header columns rows
    set offset [string length $header]
    set stride [expr {3 * $columns}]
    set pad [string repeat \xff [expr {3 * $margin}]]
    set blank \x00[string repeat \xff [expr {$stride + 6 * $margin}]]

    set raw [string repeat $blank $margin]
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$offset + $row * $stride}]
        append raw \x00 $pad [string range $data $first [expr {$first + $stride - 1}]] $pad
    }
    append raw [string repeat $blank $margin]

    set png \x89PNG\r\n\x1a\n
    append png [chunk IHDR [binary format IIccccc [expr {$columns + 2 * $margin}] [expr {$rows + 2 * $margin}] 8 2 0 0 0]]
    append png [chunk IDAT [zlib compress $raw 9]]
    append png [chunk IEND ""]
    set file [open $picture wb]
    puts -nonewline $file $png
    close $file
    puts "wrote $picture, [expr {$columns + 2 * $margin}] x [expr {$rows + 2 * $margin}]"
    return [list [expr {$columns + 2 * $margin}] [expr {$rows + 2 * $margin}]]
}

write_picture power_stage doc/power_stage.png $width

# The assembled macro, with its pins named by gnuplot over Magic's plot,
# because Magic's plot draws no label. The names come from the macro's LEF.
gds read build/layout/tetrail.gds
load tetrail
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] bx1 by1 bx2 by2
lassign [write_picture tetrail $scratch/tetrail.png $width] columns rows
set scale [expr {($columns - 2 * $margin) / ($bx2 - $bx1)}]

set handle [open build/layout/tetrail.lef]
set lef [read $handle]
close $handle
set script "set terminal pngcairo size $columns,$rows font 'Sans,11'\n"
append script "set output 'doc/tetrail.png'\nunset border\nunset tics\nunset key\n"
append script "set margins 0,0,0,0\nset xrange \[0:[expr {$columns - 1}]\]\n"
append script "set yrange \[0:[expr {$rows - 1}]\]\n"
set pins {}
set name ""
foreach line [split $lef "\n"] {
    if {[regexp {^\s*PIN (\S+)} $line -> name]} continue
    if {$name ne "" && [regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
        lappend pins $name $x1 $y1 $x2 $y2
        set name ""
    }
}
# pins on the north edge closer than a line of text share one label
set north {}
foreach {name x1 y1 x2 y2} $pins {
    if {$y2 >= $by2 - 0.01} {
        lappend north [list [expr {$margin + (($x1 + $x2) / 2.0 - $bx1) * $scale}] $name]
    }
}
set groups {}
foreach entry [lsort -real -index 0 $north] {
    lassign $entry x name
    if {[llength $groups] && $x - [lindex $groups end 0] < 16} {
        lset groups end 1 "[lindex $groups end 1] $name"
    } else {
        lappend groups [list $x $name]
    }
}
foreach group $groups {
    lassign $group x names
    append script "set label '$names' at $x,[expr {$rows - $margin - 8}] rotate by 90 right front tc rgb 'black'\n"
}

foreach {name x1 y1 x2 y2} $pins {
    set x [expr {$margin + (($x1 + $x2) / 2.0 - $bx1) * $scale}]
    set y [expr {$margin + (($y1 + $y2) / 2.0 - $by1) * $scale}]
    if {$y2 >= $by2 - 0.01} {
        continue
    } elseif {$x1 <= $bx1 + 0.01} {
        set place "at [expr {$x + 12}],$y left"
    } elseif {$x2 >= $bx2 - 0.01} {
        set place "at [expr {$x - 12}],$y right"
    } else {
        set place "at $x,[expr {$y + 14}] center"
    }
    append script "set label '$name' $place front tc rgb 'black'\n"
}
append script "plot '$scratch/tetrail.png' binary filetype=png with rgbimage\n"
set handle [open $scratch/tetrail.gp w]
puts $handle $script
close $handle
exec gnuplot $scratch/tetrail.gp
puts "wrote doc/tetrail.png, with its pins named"
foreach cell $leaves {
    write_picture $cell doc/$cell.png $leaf_width
}

quit -noprompt
