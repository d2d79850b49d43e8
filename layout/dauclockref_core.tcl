# SIZES
set pairW 12             ;# XM1, XM2
set pairL 0.3
set pairSplit 2          ;# segments per side, ABBA
set tailW 15             ;# XTA, XTB
set tailL 3
set tailSplit 4
set cascW 4              ;# XCA, XCB
set cascL 1
set cascSplit 2
set loadW 0.5            ;# XLA, XLB
set loadL 3
set clampW 0.42          ;# XDA, XDB
set clampL 0.5
set startW 0.42          ;# XSS, XSD
set startL 0.5
set invPW 0.84           ;# bit inverters
set invNW 0.42
set invL 0.15
set switchW 0.42         ;# per finger, one finger a unit cell
set switchL 0.35
set unit 1.85            ;# MIM side
set fixed 42             ;# C0 units
set bits 6
set arrayRows 8          ;# active rows of the MIM matrix, cells in a full column

# PITCHES
set grid 0.005
set cellPitchX 5.75      ;# a column's eight-finger switch fits under it
set cellPitchY 3.45
set trackGap 0.4         ;# metal3 track spacing in the rows
set trackWidth 0.4

# HELPERS
proc q {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc dot {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between metal levels, with pads wide enough for every cut.
proc stack {x y from to} {
    set cut {1 via1 2 via2 3 via3}
    set size {1 0.32 2 0.37 3 0.4}
    for {set level $from} {$level < $to} {incr level} {
        dot [dict get $cut $level] $x $y [dict get $size $level]
        if {$level > $from} {
            dot metal$level $x $y 0.5
        }
    }
}

# The generator does not always put a new cell at the box, so every
# instance is moved to its corner afterwards.
proc place {name corner} {
    lassign $corner x y
    select cell $name
    move to ${x}um ${y}um
    if {[lrange [box values] 0 1] ne [list $x $y]} {
        error "$name landed at [box values], not at $x $y"
    }
    select clear
}

# TRIM ARRAY PLAN
# Tags in placing order from the centre outward; C0 is tag F.
set tags {}
set count(0) 1
for {set bit 1} {$bit < $bits} {incr bit} {
    lappend tags $bit
    set count($bit) [expr {1 << $bit}]
}
lappend tags F
set count(F) $fixed
if {$fixed % 2} {
    error "C0 must be an even number of units to stay point symmetric"
}

# Every column holds one group: up to arrayRows cells of one half of a tag,
# with its own plate nets and its own switches in the band on its side.
# Upright columns (U) take the left half with their band below the array,
# and each of their cells is mirrored through the centre into a turned-over
# column (D) with its band above. Cells fill a column from its band, so a
# plate's straps end at its last cell. Bit 0 has its one cell in the centre
# column and no mirror.
# A half is split over its columns as in the schematic's generator
# (tools/array_split.tcl).
source [file join [file dirname [info script]] .. tools array_split.tcl]
set groups {}
foreach tag $tags {
    set index 0
    foreach cells [splitColumns [expr {$count($tag) / 2}] $arrayRows] {
        lappend groups [list $tag $index $cells]
        incr index
    }
}
set columns [expr {2 * [llength $groups] + 3}]
set rowsTotal [expr {$arrayRows + 2}]
set centre [expr {($columns - 1) / 2}]
for {set c 0} {$c < $columns} {incr c} {
    set columnGroup($c) ""
    for {set r 0} {$r < $rowsTotal} {incr r} {set cell($r,$c) ""}
}
set columnGroup($centre) 0U0
set groupCells(0U0) 1
set cell($arrayRows,$centre) 0U0
set c $centre
foreach g $groups {
    lassign $g tag index cells
    incr c -1
    set mirror [expr {$columns - 1 - $c}]
    set columnGroup($c) ${tag}U$index
    set columnGroup($mirror) ${tag}D$index
    set groupCells(${tag}U$index) $cells
    set groupCells(${tag}D$index) $cells
    for {set k 0} {$k < $cells} {incr k} {
        set r [expr {$arrayRows - $k}]
        set cell($r,$c) ${tag}U$index
        set cell([expr {$rowsTotal - 1 - $r}],$mirror) ${tag}D$index
    }
}

for {set r 0} {$r < $rowsTotal} {incr r} {
    set line {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend line [expr {$cell($r,$c) eq "" ? "---" : $cell($r,$c)}]
    }
    puts "matrix [join $line { }]"
}

# ROWS OF DEVICES
proc dev {model name w l nf gate odd even} {
    return [list $model $name $w $l $nf $gate $odd $even]
}

# ABBA order of two split devices with a dummy at each end.
proc abba {model w l split dummyNet nameA netsA nameB netsB} {
    set segW [expr {double($w) / $split}]
    set out [list [dev $model ${nameA}_dl $segW $l 1 $dummyNet $dummyNet $dummyNet]]
    for {set k 0} {$k < $split} {incr k} {
        set first [expr {$k % 2 == 0 ? "A" : "B"}]
        foreach side [expr {$first eq "A" ? {A B} : {B A}}] {
            set name [set name$side]_$k
            lassign [set nets$side] gate odd even
            lappend out [dev $model $name $segW $l 1 $gate $odd $even]
        }
    }
    lappend out [dev $model ${nameB}_dr $segW $l 1 $dummyNet $dummyNet $dummyNet]
    return $out
}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8

# Bit inverters and the start devices
set devices(ip) {}
set devices(in) {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend devices(ip) [dev $pmos IP$bit $invPW $invL 1 CODE\[$bit\] CB$bit VDD]
    lappend devices(in) [dev $nmos IN$bit $invNW $invL 1 CODE\[$bit\] CB$bit VSS]
}
lappend devices(ip) [dev $pmos SS $startW $startL 1 BG SA VDD] [dev $pmos SD $startW $startL 1 VDD SB VDD]

# Multivibrator
# The B side's load and clamp sit left of the clamps' centre line and the A
# side's right of it, so that the drain tracks below need not cross.
set devices(op) [list \
    [dev $pmos CDL $clampW $clampL 1 VDD VDD VDD] \
    [dev $pmos LDL $loadW $loadL 1 VDD VDD VDD] \
    [dev $pmos LB $loadW $loadL 1 VBP DB VDD] \
    [dev $pmos DB $clampW $clampL 1 DB DB VDD] \
    [dev $pmos DA $clampW $clampL 1 DA DA VDD] \
    [dev $pmos LA $loadW $loadL 1 VBP DA VDD] \
    [dev $pmos LDR $loadW $loadL 1 VDD VDD VDD] \
    [dev $pmos CDR $clampW $clampL 1 VDD VDD VDD]]
set devices(on) [concat \
    [abba $nmos $pairW $pairL $pairSplit VSS M1 {DB DA SA} M2 {DA DB SB}] \
    [abba $nmos $cascW $cascL $cascSplit VSS CA {NC SA KA} CB {NC SB KB}] \
    [abba $nmos $tailW $tailL $tailSplit VSS TA {NB KA VSS} TB {NB KB VSS}]]

# DRAWING
units microns
snap internal
load dauclockref_core
catch {cellname delete (UNNAMED)}

# Tracks are metal3 {net y width x1 x2}, taps are metal1 {net x y}, and
# every one ends on its net's spine.
set tracks {}
set taps {}
set right 0

proc track {net y x1 x2 {width 0.4}} {
    global tracks
    lappend tracks [list $net $y $width $x1 $x2]
}

# The source nodes take metal2 links just left of the rows instead of
# spines, since every femtofarad on them adds to the timing capacitance.
set link(SA) -2.0
set link(SB) -3.6

# The drains are high-impedance nodes that set the oscillator's delay, so
# each keeps to one metal3 track in the channel between the load row and the
# pair and never reaches the spines. The track carries its port on a pad.
set local(DA) 1.2        ;# extra clearance below the track
set local(DB) 0

# MIM MATRIX
# A column's straps run from its last cell to its band: the top plate on
# metal4 over the cells' top contacts, the bottom plate on metal2 under
# the cells, which jogs left below the array and steps up to metal4. The
# dummies tie to a metal4 track in the gap and a metal2 strap under each
# column, which leave the array on the side away from the column's band.
# The top strap keeps off the bottom plates' metal3 inside the array and
# turns to its landing in the gap before the dummy row: beside the top
# contacts it coupled about 0.8 fF a cell between the plates, which on C0
# is fixed capacitance.
set arrayLeft 2.5
set bottomY 1.125
set gapTrack [expr {($cellPitchX - 3.295) / 2.0 + 1.46}]   ;# pad to VSS track
set arrayTopY [expr {$bottomY + ($rowsTotal - 1) * $cellPitchY}]
# Metal3 keeps 1.34 um from the MIM plates.
set jog(U) [expr {$bottomY - 2.725}]
set jog(D) [expr {$arrayTopY + 2.725}]
set topStrap -0.73       ;# top plate strap in the array, over the top contacts
set landTop 0.65         ;# plate straps in the band, from the column centre
set landBottom -0.63

for {set c 0} {$c < $columns} {incr c} {
    set cx [expr {$arrayLeft + $c * $cellPitchX}]
    set group $columnGroup($c)
    set side [expr {$c <= $centre ? "U" : "D"}]
    set other [expr {$side eq "U" ? "D" : "U"}]
    set vssX [expr {$cx - $gapTrack}]
    set edge [expr {$side eq "U" ? $bottomY : $arrayTopY}]
    rect metal4 [expr {$vssX - 0.2}] [expr {$edge + ($side eq "U" ? -0.5 : 0.5)}] \
        [expr {$vssX + 0.2}] $jog($other)
    stack $vssX $jog($other) 3 4
    rect metal2 [expr {$cx + 0.95}] [expr {$edge + ($side eq "U" ? -0.2 : 0.2)}] \
        [expr {$cx + 1.25}] $jog($other)
    stack [expr {$cx + 1.1}] $jog($other) 2 3
    lappend tieX($other) [expr {$vssX - 0.2}] [expr {$cx + 1.25}]

    for {set r 0} {$r < $rowsTotal} {incr r} {
        set cy [expr {$arrayTopY - $r * $cellPitchY}]
        set name [expr {$cell($r,$c) eq "" ? "CX" : "C$cell($r,$c)"}]_${r}_$c
        box [q [expr {$cx - 1.855}]]um [q [expr {$cy - 1.125}]]um \
            [q [expr {$cx - 1.855}]]um [q [expr {$cy - 1.125}]]um
        set want [box values]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
            w $unit l $unit wmin $unit lmin $unit
        place $name $want
        if {$cell($r,$c) eq ""} {
            rect metal4 [expr {$vssX - 0.2}] [expr {$cy - 0.5}] [expr {$cx - 1.4}] [expr {$cy + 0.5}]
            dot via2 [expr {$cx + 1.1}] $cy 0.37
        } else {
            dot via2 [expr {$cx + 0.55}] $cy 0.37
            lappend cellY($c) $cy
        }
    }
    if {$group ne ""} {
        set far [expr {$side eq "U" ? [::tcl::mathfunc::max {*}$cellY($c)] : [::tcl::mathfunc::min {*}$cellY($c)]}]
        set sign [expr {$side eq "U" ? 1 : -1}]
        set turn [expr {$side eq "U" ? $bottomY + 1.725 : $arrayTopY - 1.725}]
        rect metal4 [expr {$cx + $topStrap - 0.15}] [expr {$far + 0.5 * $sign}] \
            [expr {$cx + $topStrap + 0.15}] $turn
        rect metal4 [expr {$cx + $topStrap - 0.15}] [expr {$turn - 0.15}] \
            [expr {$cx + $landTop + 0.15}] [expr {$turn + 0.15}]
        rect metal4 [expr {$cx + $landTop - 0.15}] $turn [expr {$cx + $landTop + 0.15}] $jog($side)
        rect metal2 [expr {$cx + 0.48}] [expr {$far + 0.2 * $sign}] [expr {$cx + 0.62}] $jog($side)
        rect metal2 [expr {$cx + $landBottom - 0.07}] [expr {$jog($side) - 0.07}] \
            [expr {$cx + 0.62}] [expr {$jog($side) + 0.07}]
        stack [expr {$cx + $landBottom}] $jog($side) 2 4
        lappend bandColumns($side) $c
    }
    set right [expr {max($right, $cx + 1.855)}]
}

# Dummy ties: the lower one ends on the VSS spine, the upper one on the
# guard ring at the left.
track VSS $jog(U) [::tcl::mathfunc::min {*}$tieX(U)] $right 0.5

# SWITCH BANDS
# One switch device of a band: the plate on the odd strips, joined by a
# metal2 strap and landed from metal4 at landX, the source node on the even
# strips, taken on metal1 to the row strap, and the gate strap carried out
# to gateX, where the column's gate line runs on metal3. A flipped device
# has its gate below the diffusion and its source strap above.
proc switchDevice {d x dB flip gateX landX} {
    lassign $d model name w l nf gate odd even
    set pitch [expr {$l + 0.29}]
    set dT [expr {$dB + $w}]
    set mid [expr {$dB + $w / 2.0}]
    set pmos [string match *pfet* $model]
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 \
        topc [expr {!$flip}] botc $flip viasrc 0 viadrn 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set margin [expr {$pmos ? 0.31 : 0.13}]
    set left [expr {$pmos ? $x - 0.18 : $x}]
    set bottom [expr {$flip ? $dT + $margin - ($y2 - $y1) : $dB - $margin}]
    box [q $left]um [q $bottom]um [q $left]um [q $bottom]um
    place $name [lrange [box values] 0 1]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs($i) [expr {$x + 0.145 + $i * $pitch}]
    }
    set lastOdd [expr {$nf % 2 ? $nf : $nf - 1}]
    set side [expr {$flip ? -1 : 1}]
    set edge [expr {$flip ? $dB : $dT}]
    set far [expr {$flip ? $dT : $dB}]

    set g0 [expr {$xs(0) + $pitch / 2.0}]
    set gN [expr {$xs(0) + ($nf - 0.5) * $pitch}]
    set gateY [expr {$edge + 0.375 * $side}]
    rect metal1 [expr {min($g0 - 0.155, $gateX - 0.16)}] [expr {$edge + 0.205 * $side}] \
        [expr {max($gN + 0.155, $gateX + 0.16)}] [expr {$edge + 0.55 * $side}]
    stack $gateX $gateY 1 3

    for {set i 0} {$i <= $nf} {incr i 2} {
        dot viali $xs($i) [expr {$far + 0.1 * $side}] 0.17
        rect metal1 [expr {$xs($i) - 0.145}] [expr {$far - 0.6 * $side}] \
            [expr {$xs($i) + 0.145}] [expr {$far + 0.245 * $side}]
    }

    for {set i 1} {$i <= $nf} {incr i 2} {
        dot viali $xs($i) $mid 0.17
        dot via1 $xs($i) $mid 0.32
    }
    rect metal2 [expr {$xs(1) - 0.16}] [expr {$mid - 0.07}] [expr {$xs($lastOdd) + 0.16}] [expr {$mid + 0.07}]
    stack $landX $mid 2 4
    return [list [expr {$x + $nf * $pitch + 0.29}] $gateY $mid]
}

# Left edge of a switch that puts one of its plate strips under landX and
# sits nearest the column centre.
proc switchX {nf cx landX} {
    global switchL cellPitchX
    set pitch [expr {$switchL + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set room [expr {$cellPitchX / 2.0 - 0.135}]
    set best ""
    for {set j 1} {$j <= $nf} {incr j 2} {
        set x [expr {$landX - 0.145 - $j * $pitch}]
        if {$x < $cx - $room || $x + $width > $cx + $room} continue
        set miss [expr {abs($x + $width / 2.0 - $cx)}]
        if {$best eq "" || $miss < [lindex $best 1]} {set best [list $x $miss]}
    }
    if {$best eq ""} {error "no place for a switch of $nf fingers at $landX"}
    return [lindex $best 0]
}

# Four switch rows of one half, from the array outward: the top plate's
# NMOS and PMOS, then the bottom plate's PMOS and NMOS. Offsets are taken
# from the array's side of the band, which runs the way of dir (-1 below
# the array, 1 above it). The two rows of a source node face each other
# across one source strap, and the PMOS rows share one well and one tap.
# Returns the outer edge of the band's gate tracks.
proc band {side first dir} {
    global bandColumns columnGroup groupCells arrayLeft cellPitchX landTop landBottom
    global switchW switchL link spineY taps right jog
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set plates [expr {$side eq "U" ? {A B} : {B A}}]

    # model, plate (0 top, 1 bottom), offset of the diffusion's near edge,
    # 1 if the gate lies beyond the diffusion
    set rows [list [list $nlvt 0 1.4 0] [list $plvt 0 2.72 1] [list $plvt 1 4.94 0] [list $nlvt 1 6.26 1]]
    set tapOffsets {0.5 4.04 7.58}
    set sourceOffsets {2.27 5.81}
    set wellOffsets {2.27 5.81}
    set gateNets {}
    set xStart ""
    set xEnd ""
    foreach row $rows {
        lassign $row model which near beyond
        set y1 [expr {$first + $dir * $near}]
        set y2 [expr {$first + $dir * ($near + $switchW)}]
        set dB [expr {min($y1, $y2)}]
        set flip [expr {($beyond ? $dir : -$dir) < 0}]
        set plate [lindex $plates $which]
        set nmos [expr {$model eq $nlvt}]
        foreach c $bandColumns($side) {
            set cx [expr {$arrayLeft + $c * $cellPitchX}]
            set group $columnGroup($c)
            set tag [string index $group 0]
            if {$tag eq "F"} {
                set gate [expr {$nmos ? "VDD" : "VSS"}]
            } else {
                set gate [expr {$nmos ? "CODE\[$tag\]" : "CB$tag"}]
            }
            set gateX [expr {$nmos ? $cx - 2.23 : $cx + 2.25}]
            set landX [expr {$cx + ($which ? $landBottom : $landTop)}]
            set nf $groupCells($group)
            set x [switchX $nf $cx $landX]
            lassign [switchDevice [list $model [expr {$nmos ? "N" : "P"}]$plate$group $switchW \
                $switchL $nf $gate $plate$group S$plate] $x $dB $flip $gateX $landX] end gateY mid
            set xStart [expr {$xStart eq "" ? $x : min($xStart, $x)}]
            set xEnd [expr {$xEnd eq "" ? $end : max($xEnd, $end)}]
            lappend gateYs($c,$nmos) $gateY
            set gateNet($c,$nmos) $gate
            if {$gate ni $gateNets} {lappend gateNets $gate}
            lappend landY($c,$which) $mid
        }
    }
    set right [expr {max($right, $xEnd)}]

    # body taps
    foreach offset $tapOffsets pmos {0 1 0} {
        set tapY [expr {$first + $dir * $offset}]
        set diff [expr {$pmos ? "nsubdiff" : "psubdiff"}]
        set cont [expr {$pmos ? "nsc" : "psc"}]
        rect $diff [expr {$xStart - 0.3}] [expr {$tapY - 0.25}] [expr {$xEnd + 0.3}] [expr {$tapY + 0.25}]
        rect $cont [expr {$xStart - 0.2}] [expr {$tapY - 0.085}] [expr {$xEnd + 0.2}] [expr {$tapY + 0.085}]
        rect locali [expr {$xStart - 0.25}] [expr {$tapY - 0.17}] [expr {$xEnd + 0.25}] [expr {$tapY + 0.17}]
        rect viali [expr {$xStart - 0.2}] [expr {$tapY - 0.085}] [expr {$xEnd + 0.2}] [expr {$tapY + 0.085}]
        lappend taps [list [expr {$pmos ? "VDD" : "VSS"}] [expr {$xStart - 0.3}] $tapY]
    }
    rect nwell [expr {$xStart - 1.0}] [expr {$first + $dir * [lindex $wellOffsets 0]}] \
        [expr {$xEnd + 1.0}] [expr {$first + $dir * [lindex $wellOffsets 1]}]

    # Source straps: each runs to the source link on metal3 alone, which
    # keeps away from the MIM plates.
    set firstX [expr {$arrayLeft + [lindex $bandColumns($side) 0] * $cellPitchX - 2.7}]
    set x [expr {min($firstX, $xStart) - 1.0}]
    foreach offset $sourceOffsets which {0 1} {
        set source S[lindex $plates $which]
        set sy [expr {$first + $dir * $offset}]
        rect metal1 [expr {$x - 0.16}] [expr {$sy - 0.15}] $xEnd [expr {$sy + 0.15}]
        stack $x $sy 1 3
        rect metal3 [expr {$link($source) - 0.2}] [expr {$sy - 0.15}] $x [expr {$sy + 0.15}]
        dot via2 $link($source) $sy 0.37
        lappend spineY($source) $sy
    }

    # plate straps
    foreach c $bandColumns($side) {
        set cx [expr {$arrayLeft + $c * $cellPitchX}]
        foreach which {0 1} offset [list $landTop $landBottom] {
            set x [expr {$cx + $offset}]
            set ys [concat $landY($c,$which) [list $jog($side)]]
            rect metal4 [expr {$x - 0.15}] [expr {[::tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$x + 0.15}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }

    # gate lines out to the band's tracks
    set outer [expr {$first + $dir * ([lindex $tapOffsets end] + 0.85)}]
    set y [expr {$outer + $dir * 1.0}]
    foreach net $gateNets {
        set trackY($net) $y
        set y [expr {$y + $dir * 0.8}]
    }
    foreach c $bandColumns($side) {
        set cx [expr {$arrayLeft + $c * $cellPitchX}]
        foreach nmos {1 0} x [list [expr {$cx - 2.23}] [expr {$cx + 2.25}]] {
            set net $gateNet($c,$nmos)
            set ys [concat $gateYs($c,$nmos) [list $outer]]
            rect metal3 [expr {$x - 0.2}] [::tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [::tcl::mathfunc::max {*}$ys]
            dot via2 $x $outer 0.37
            rect metal2 [expr {$x - 0.15}] [expr {min($outer, $trackY($net))}] \
                [expr {$x + 0.15}] [expr {max($outer, $trackY($net))}]
            dot via2 $x $trackY($net) 0.37
            lappend trackX($net) $x
        }
    }
    foreach net $gateNets {
        track $net $trackY($net) [expr {[::tcl::mathfunc::min {*}$trackX($net)] - 0.3}] \
            [expr {[::tcl::mathfunc::max {*}$trackX($net)] + 0.3}]
    }
    return [expr {$y - $dir * 0.4}]
}

set bandBottom [band U [expr {$jog(U) - 0.5}] -1]
set bandTop [band D [expr {$jog(D) + 0.5}] 1]
# The load row's VBP track keeps 3 um from the lower band's last gate
# track (CB0): at 1 um the extraction put 2.8 fF between VBP and CB0, at
# 3 um 1.2 fF.
set rowTop [expr {$bandBottom - 3.0}]

# DEVICE ROWS
# Every device has its gate strap on top (metal2 jumper up to the row's gate
# tracks), its even strips joined by a metal1 strap below the diffusion and
# its odd strips by a metal2 strap across the middle (jumpers down to the
# row's lower tracks). Odd strips are the schematic's drains. A gate on the
# device's own odd net is tied to it on metal2 over the device, an odd net
# listed in drainsUp leaves from the top of its strip for the gate tracks,
# and even strips on the row's rail run down into it.
proc mos {d x dT} {
    global jumpUp jumpDown drainsUp rail railY lean
    lassign $d model name w l nf gate odd even
    # The generator's source strips are the odd ones here, its drain strips
    # the even ones.
    set leanOdd [expr {$odd in $lean}]
    set leanEven [expr {$even in $lean}]
    set pitch [expr {$l + 0.29}]
    set dB [expr {$dT - $w}]
    set mid [expr {$dB + $w / 2.0}]
    set pmos [string match *pfet* $model]
    if {$pmos} {
        box [q [expr {$x - 0.18}]]um [q [expr {$dB - 0.31}]]um [q [expr {$x - 0.18}]]um [q [expr {$dB - 0.31}]]um
    } else {
        box [q $x]um [q [expr {$dB - 0.13}]]um [q $x]um [q [expr {$dB - 0.13}]]um
    }
    set want [box values]
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc [expr {$leanOdd ? 0 : 100}] viadrn [expr {$leanEven ? 0 : 100}]
    place $name $want
    for {set i 0} {$i <= $nf} {incr i} {
        set xs($i) [expr {$x + 0.145 + $i * $pitch}]
    }
    set lastEven [expr {$nf - $nf % 2}]
    set lastOdd [expr {$nf % 2 ? $nf : $nf - 1}]
    set end [expr {$x + $nf * $pitch + 0.29}]
    set onRail [expr {$even eq $rail}]
    set up [expr {$odd ne $even && $odd in $drainsUp}]

    # gate
    set g0 [expr {$xs(0) + $pitch / 2.0}]
    set gN [expr {$xs(0) + ($nf - 0.5) * $pitch}]
    rect metal1 [expr {$g0 - 0.155}] [expr {$dT + 0.205}] [expr {$gN + 0.155}] [expr {$dT + 0.55}]
    dot via1 $g0 [expr {$dT + 0.375}] 0.32
    if {$gate eq $odd && !$up} {
        rect metal2 [expr {$g0 - 0.15}] $mid [expr {$g0 + 0.15}] [expr {$dT + 0.375}]
    } else {
        lappend jumpUp [list $gate $g0 [expr {$dT + 0.375}]]
    }

    # even strips
    set low [expr {$onRail ? $railY - 0.2 : $dB - 0.6}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        if {$leanEven} {
            dot viali $xs($i) [expr {$dB + 0.1}] 0.17
            rect metal1 [expr {$xs($i) - 0.145}] $low [expr {$xs($i) + 0.145}] [expr {$dB + 0.245}]
        } else {
            rect metal1 [expr {$xs($i) - 0.115}] $low [expr {$xs($i) + 0.115}] $dB
        }
    }
    rect metal1 [expr {$xs(0) - 0.115}] [expr {$dB - 0.6}] [expr {$xs($lastEven) + 0.115}] [expr {$dB - 0.3}]
    if {!$onRail || $odd eq $even} {
        dot via1 $xs(0) [expr {$dB - 0.45}] 0.32
    }

    # odd strips
    if {$up} {
        # A drain that leaves upward clears its own gate jumper by taking the
        # middle of the gap to the next device.
        set viaY [expr {$dT - 0.3}]
        set jx [expr {$end + 0.5}]
        for {set i 1} {$i <= $nf} {incr i 2} {
            if {$leanOdd} {dot viali $xs($i) $viaY 0.17}
            dot via1 $xs($i) $viaY 0.32
        }
        rect metal2 [expr {$xs(1) - 0.16}] [expr {$viaY - 0.16}] [expr {$jx + 0.15}] [expr {$viaY + 0.16}]
        lappend jumpUp [list $odd $jx $viaY]
        lappend jumpDown [list $even $xs(0) [expr {$dB - 0.45}]]
        return $end
    }
    for {set i 1} {$i <= $nf} {incr i 2} {
        if {$leanOdd} {dot viali $xs($i) $mid 0.17}
        dot via1 $xs($i) $mid 0.32
    }
    if {$odd eq $even} {
        rect metal2 [expr {$xs(0) - 0.15}] [expr {$mid - 0.16}] [expr {$xs($lastOdd) + 0.16}] [expr {$mid + 0.16}]
        rect metal2 [expr {$xs(0) - 0.15}] [expr {$dB - 0.45}] [expr {$xs(0) + 0.15}] $mid
        if {!$onRail} {
            lappend jumpDown [list $even $xs(0) [expr {$dB - 0.45}]]
        }
    } else {
        set left [expr {$gate eq $odd ? $g0 - 0.15 : $xs(1) - 0.16}]
        rect metal2 $left [expr {$mid - 0.16}] [expr {$xs($lastOdd) + 0.16}] [expr {$mid + 0.16}]
        if {!$onRail} {
            lappend jumpDown [list $even $xs(0) [expr {$dB - 0.45}]]
        }
        # narrow pitch: the drain jumper steps right to clear the source's vias
        set jx [expr {$pitch < 0.6 ? $xs(1) + 0.12 : $xs(1)}]
        lappend jumpDown [list $odd $jx [expr {$mid + 0.16}]]
    }
    return $end
}

# The drains and source nodes keep their strips on li alone, with metal1
# only where a strip is tapped, since the full metal1 strips beside the
# pair's gates put about 1 fF on each drain, and a drain's every femtofarad
# costs about 1% of the frequency at code 0.
set lean {DA DB SA SB}

# Nets of the jumpers, the ones in first leading.
proc netsOf {jumpers first} {
    set nets {}
    foreach j $jumpers {
        if {[lsearch -exact $nets [lindex $j 0]] < 0} {lappend nets [lindex $j 0]}
    }
    set lead {}
    foreach net $first {
        if {[lsearch -exact $nets $net] >= 0} {lappend lead $net}
    }
    return [concat $lead [lmap net $nets {expr {$net in $lead ? [continue] : $net}}]]
}

# Track order with DA and DB apart: DA after the leads, DB last, so the
# other nets of the row lie between them.
proc apart {nets lead} {
    if {"DA" ni $nets || "DB" ni $nets} {return $nets}
    set rest [lmap net $nets {expr {$net in {DA DB} ? [continue] : $net}}]
    set count [llength [lmap net $rest {expr {$net in $lead ? $net : [continue]}}]]
    return [concat [lrange $rest 0 [expr {$count - 1}]] DA [lrange $rest $count end] DB]
}

# Draws one row from its top edge and returns its bottom edge. The drain
# tracks below one row serve as gate tracks of the next.
proc row {key top} {
    global devices jumpUp jumpDown trackGap trackWidth taps right link local
    global rowStart rowRail drainsUp rail railY channel
    set jumpUp {}
    set jumpDown {}
    set list $devices($key)
    set pmos [string match *pfet* [lindex $list 0 0]]
    set tallest 0
    foreach d $list {set tallest [expr {max($tallest, [lindex $d 2])}]}
    set start [expr {[info exists rowStart($key)] ? $rowStart($key) : 0}]
    set rail [expr {[info exists rowRail($key)] ? $rowRail($key) : ""}]
    set drainsUp [expr {$key eq "on" ? [array names local] : {}}]

    # gate tracks first, to know where the devices sit
    set above {}
    foreach d $list {
        set gate [lindex $d 5]
        if {$gate eq [lindex $d 6] && $gate ni $drainsUp} continue
        if {[lsearch -exact $above $gate] < 0} {lappend above $gate}
    }
    set above [apart $above {}]
    set y $top
    if {[array size channel] > 0} {
        # The other gate tracks lie beside the drain tracks, right of the pair.
        set y [expr {[::tcl::mathfunc::max {*}[lmap {net level} [array get channel] {set level}]] + 0.2}]
    }
    foreach net $above {
        if {[info exists channel($net)]} {
            set ty($net,up) $channel($net)
            continue
        }
        set width $trackWidth
        set ty($net,up) [expr {$y - $width / 2.0}]
        set y [expr {$y - $width - $trackGap}]
    }
    array unset channel
    set tapY [expr {min($y, $top) - 0.5}]
    set dT [expr {$tapY - 0.9}]
    set railY [expr {$dT - $tallest - 0.5}]

    set x $start
    foreach d $list {
        set x [expr {[mos $d $x $dT] + 1.0}]
    }
    set xEnd [expr {$x - 1.0}]
    set right [expr {max($right, $xEnd)}]

    # jumper tracks below
    set below [apart [netsOf $jumpDown {SA SB}] {SA SB}]
    set y [expr {$dT - $tallest - 1.2}]
    foreach net $below {
        set width 0.4
        set ty($net,down) [expr {$y - $width / 2.0}]
        set y [expr {$y - $width - $trackGap}]
        if {[info exists link($net)]} {set y [expr {$y - 1.0}]}
        if {[info exists local($net)]} {
            set channel($net) $ty($net,down)
            set y [expr {$y - $local($net)}]
        }
    }

    foreach {side jumpers} [list up $jumpUp down $jumpDown] {
        foreach j $jumpers {
            lassign $j net jx jy
            set tyy $ty($net,$side)
            rect metal2 [expr {$jx - 0.15}] $jy [expr {$jx + 0.15}] $tyy
            dot via2 $jx $tyy 0.37
            lappend xs($net,$side) $jx
        }
    }
    foreach key [array names xs] {
        lassign [split $key ,] net side
        track $net $ty($key) [expr {[::tcl::mathfunc::min {*}$xs($key)] - 0.3}] \
            [expr {[::tcl::mathfunc::max {*}$xs($key)] + 0.3}]
    }

    # body taps
    set tapNet [expr {$pmos ? "VDD" : "VSS"}]
    set diff [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$pmos ? "nsc" : "psc"}]
    rect $diff [expr {$start - 0.3}] [expr {$tapY - 0.25}] [expr {$xEnd + 0.3}] [expr {$tapY + 0.25}]
    rect $cont [expr {$start - 0.2}] [expr {$tapY - 0.085}] [expr {$xEnd + 0.2}] [expr {$tapY + 0.085}]
    rect locali [expr {$start - 0.25}] [expr {$tapY - 0.17}] [expr {$xEnd + 0.25}] [expr {$tapY + 0.17}]
    rect viali [expr {$start - 0.2}] [expr {$tapY - 0.085}] [expr {$xEnd + 0.2}] [expr {$tapY + 0.085}]
    lappend taps [list $tapNet [expr {$start - 0.3}] $tapY]
    if {$rail ne ""} {
        lappend taps [list $rail [expr {$start - 0.3}] $railY]
    }
    if {$pmos} {
        rect nwell [expr {$start - 1.0}] [expr {$dT - $tallest - 0.9}] [expr {$xEnd + 1.0}] [expr {$tapY + 0.6}]
    }
    return [expr {$y - 0.6}]
}

# The load row's sources run on a metal1 rail to the VDD spine, which keeps
# a supply track out of the drain channel. The pair starts right of the B
# side's load and clamp, so that the A drain track ends clear of their
# jumpers, and puts the gate of M2_0 under the A clamp's drain.
set rowRail(op) VDD
set rowStart(on) 10.995

set y $rowTop
foreach key {op on ip in} {
    set y [row $key $y]
}
set bottom $y

# SPINES
# One metal4 spine a net on the right, joining its tracks in every row.
set spineNets {}
foreach t $tracks {
    set net [lindex $t 0]
    if {[lsearch -exact $spineNets $net] < 0 && ![info exists link($net)] && ![info exists local($net)]} {
        lappend spineNets $net
    }
}
# The bias lines take the spines nearest the rows and the supplies come
# next, so that VDD and VSS lie between them and the code lines, whose
# edges kick VBP (VBP to CB0 fell from 3.4 to 2.8 fF in the extraction).
set quiet [lmap net {VBP NB NC} {expr {$net in $spineNets ? $net : [continue]}}]
set spineNets [concat $quiet VDD VSS [lmap net $spineNets {
    expr {$net in [concat $quiet VDD VSS] ? [continue] : $net}}]]
set x [expr {$right + 2.0}]
foreach net $spineNets {
    set width $trackWidth
    set spineX($net) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 0.5}]
}
set spineEnd $x

foreach t $tracks {
    lassign $t net ty width x1 x2
    if {[info exists link($net)]} {
        set sx $link($net)
        dot via2 $sx $ty 0.37
    } elseif {[info exists local($net)]} {
        lappend localX($net) $x1 $x2
        set localY($net) $ty
        continue
    } else {
        set sx $spineX($net)
        dot via3 $sx $ty [expr {min($width, 0.6)}]
    }
    rect metal3 [expr {min($x1, $sx - $width / 2.0)}] [expr {$ty - $width / 2.0}] \
        [expr {max($x2, $sx + $width / 2.0)}] [expr {$ty + $width / 2.0}]
    lappend spineY($net) $ty
}
# The links carry plain labels, no ports, so that an extraction names the
# source nodes as the schematic does (benches start the oscillator there).
foreach net [array names link] {
    set y1 [::tcl::mathfunc::min {*}$spineY($net)]
    set y2 [::tcl::mathfunc::max {*}$spineY($net)]
    rect metal2 [expr {$link($net) - 0.15}] $y1 [expr {$link($net) + 0.15}] $y2
    box [q [expr {$link($net) - 0.15}]]um [q $y1]um [q [expr {$link($net) + 0.15}]]um [q [expr {$y1 + 0.3}]]um
    label $net c metal2
}
foreach net [array names local] {
    set x1 [::tcl::mathfunc::min {*}$localX($net)]
    set x2 [::tcl::mathfunc::max {*}$localX($net)]
    rect metal3 $x1 [expr {$localY($net) - 0.2}] $x2 [expr {$localY($net) + 0.2}]
    set padX($net) [expr {($x1 + $x2) / 2.0}]
    dot via3 $padX($net) $localY($net) 0.4
    dot metal4 $padX($net) $localY($net) 0.5
}
foreach t $taps {
    lassign $t net tx ty
    set sx $spineX($net)
    rect metal1 $tx [expr {$ty - 0.2}] [expr {$sx + 0.25}] [expr {$ty + 0.2}]
    stack $sx $ty 1 4
    lappend spineY($net) $ty
}

# GUARD RING
set ringL -5.2
set ringR [expr {$spineEnd + 1.0}]
set ringB [expr {$bottom - 1.5}]
set ringT [expr {$bandTop + 1.5}]
foreach {x1 y1 x2 y2} [list $ringL $ringB $ringR [expr {$ringB + 0.5}] \
        $ringL [expr {$ringT - 0.5}] $ringR $ringT \
        $ringL $ringB [expr {$ringL + 0.5}] $ringT \
        [expr {$ringR - 0.5}] $ringB $ringR $ringT] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    set cx1 [expr {$horizontal ? $x1 + 0.9 : $x1 + 0.165}]
    set cx2 [expr {$horizontal ? $x2 - 0.9 : $x2 - 0.165}]
    set cy1 [expr {$horizontal ? $y1 + 0.165 : $y1 + 0.9}]
    set cy2 [expr {$horizontal ? $y2 - 0.165 : $y2 - 0.9}]
    rect psc $cx1 $cy1 $cx2 $cy2
    rect viali $cx1 $cy1 $cx2 $cy2
}
rect metal3 $ringL [expr {$jog(D) - 0.25}] [expr {[::tcl::mathfunc::max {*}$tieX(D)] + 0.1}] \
    [expr {$jog(D) + 0.25}]
stack [expr {$ringL + 0.25}] $jog(D) 1 3

foreach ty [list [expr {$ringB + 0.25}] [expr {$ringT - 0.25}]] {
    stack $spineX(VSS) $ty 1 4
    lappend spineY(VSS) $ty
}

foreach net $spineNets {
    set width $trackWidth
    set ys $spineY($net)
    set spineTop($net) [expr {[::tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$spineX($net) - $width / 2.0}] [expr {[::tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$spineX($net) + $width / 2.0}] $spineTop($net)
}

# PORTS
set index 0
foreach net {VDD VSS NB NC VBP BG CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] DA DB} {
    incr index
    if {[info exists local($net)]} {
        set sx $padX($net)
        set spineTop($net) [expr {$localY($net) + 0.25}]
        set width 0.5
        set height 0.5
    } else {
        set sx $spineX($net)
        set width $trackWidth
        set height 0.6
    }
    box [q [expr {$sx - $width / 2.0}]]um [q [expr {$spineTop($net) - $height}]]um \
        [q [expr {$sx + $width / 2.0}]]um [q $spineTop($net)]um
    label $net c metal4
    port make $index
}

# OUTPUT
select top cell
puts "core [box values]"
gds write dauclockref_core.gds
writeall force
quit -noprompt
