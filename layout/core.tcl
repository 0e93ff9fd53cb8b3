# Run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# from the project's root. Writes build/layout/core.gds (EXTBlock is added by
# layout/extblock.py afterwards).

drc off
snap internal
units microns
set root [pwd]
file delete -force build/layout/mag
file mkdir build/layout/mag
cd build/layout/mag

# GRID AND RULES
set grid 0.005
set devgap 1.0           ;# between device boxes in a row
set pitch 0.7            ;# channel track pitch, Metal3
set trackw 0.2            ;# least width, for the least capacitance
set riserw 0.2           ;# Metal2 riser, encloses a 0.19 via by 0.005
set spinepitch 0.8
set spinew 0.2
set powerw 1.0
set tieh 0.6             ;# tie diffusion height
set welledge 1.2          ;# NWell past its devices and taps
set spacer 2.5           ;# between an NWell edge and the next row's diffusion

proc snap {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc um {v} {
    return [format %.3fum [snap $v]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a single 0.19 cut; the kit's cut rule draws one from a 0.2 square
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICE CELLS
# Each kind is drawn once by the kit's generator and placed by getcell. Its
# terminals are read back from the labels of the saved cell.
set kinds [dict create]

proc kind {name type args} {
    global kinds
    set params [dict merge [sg13g2::${type}_defaults] [dict create {*}$args]]
    set params [sg13g2::${type}_check $params]
    load $name -silent
    sg13g2::${type}_draw $params
    property library sg13g2
    property gencell $type
    property parameters $params
    select top cell
    set bbox [box values]
    save $name
    set terminals {}
    set file [open $name.mag]
    set scale 0
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $line -> x y label]} {
            lappend terminals [list $label [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $file
    if {$scale == 0 || [llength $terminals] == 0} {
        error "no terminals read from $name.mag"
    }
    dict set kinds $name [dict create type $type bbox $bbox terminals $terminals]
}

# Gate contacts on top only. Long devices have no gate via of their own, so
# that source and drain risers can pass the gate on Metal2; short ones keep
# the generator's gate via and take source and drain down to a lower channel.
set mos {guard 0 botc 0 viagate 0}
set short {guard 0 botc 0 viagate 100}
set downward {ninv nsteer pinv pswitch}
kind tail sg13_hv_nmos w 10 l 10 nf 1 {*}$mos            ;# tail, reference and pref units
kind rsource rppd w 0.5 l 400 nx 1 guard 0 bar 0         ;# unit degeneration, 800 squares
kind pair sg13_hv_nmos w 4.5 l 7.5 nf 1 {*}$mos
kind rpair rppd w 1 l 35 nx 1 guard 0 bar 0
kind psource sg13_hv_pmos w 10.4 l 6.5 nf 1 {*}$mos       ;# one source finger, also MPC of the resistor
kind pcascode sg13_hv_pmos w 13.3 l 1 nf 1 {*}$mos        ;# one cascode finger
kind nrefcas sg13_hv_nmos w 8 l 4 nf 3 {*}$mos            ;# MRC, 24u/4u
kind nprefcas sg13_hv_nmos w 8 l 4 nf 15 {*}$mos          ;# MPC, 240u/4u as two of these, each low enough for its taps
kind nlift sg13_hv_nmos w 2 l 10 nf 1 {*}$mos             ;# MGB
kind nkicksink sg13_hv_nmos w 4 l 1 nf 1 {*}$mos
kind nkick sg13_hv_nmos w 2 l 1 nf 1 {*}$mos
kind ncasbias sg13_hv_nmos w 2 l 4 nf 1 {*}$mos           ;# MN1, MN2
kind ndump sg13_hv_nmos w 8 l 1 nf 3 {*}$mos              ;# MDC, 24u/1u
kind ninv sg13_hv_nmos w 2 l 0.45 nf 1 {*}$short
kind nsteer sg13_hv_nmos w 2 l 0.45 nf 1 {*}$short        ;# one tail or dump switch per two units
kind pgate sg13_hv_pmos w 4 l 8 nf 1 {*}$mos              ;# MGP, MGM
kind pkick sg13_hv_pmos w 0.5 l 80 nf 1 {*}$mos
kind pinv sg13_hv_pmos w 4 l 0.4 nf 1 {*}$short
kind pcasdiode sg13_hv_pmos w 2 l 4 nf 1 {*}$mos          ;# MPD
kind pdumpsink sg13_hv_pmos w 2 l 1 nf 1 {*}$mos          ;# MDS
kind pswitch sg13_hv_pmos w 1 l 0.4 nf 1 {*}$short        ;# one terminal or dump switch per finger

# ROWS
# A device is {kind drain gate source} or {kind top bottom} for a resistor.
# Rows are listed bottom to top; each has its taps below it and its channel of
# Metal3 tracks above it (and below it, for a resistor's lower end).
set rows {}

proc row {well devices} {
    global rows
    lappend rows [list $well $devices]
}

# Source resistors: one row about its centre, mirror pairs of one group,
# sgb and one sr unit in the middle, and three dummies at each end.
proc spread {order counts} {
    # Hands out slots in the given order so that each group is spread in
    # proportion to its size over the whole order (largest remainder first).
    set total 0
    foreach {group count} $counts { incr total $count }
    set given [dict create]
    foreach {group count} $counts { dict set given $group 0 }
    set result {}
    set index 0
    foreach slot $order {
        incr index
        set best ""
        set bestlag -1e9
        foreach {group count} $counts {
            if {[dict get $given $group] >= $count} continue
            set lag [expr {double($count) * $index / $total - [dict get $given $group]}]
            if {$lag > $bestlag + 1e-9} {
                set best $group
                set bestlag $lag
            }
        }
        dict incr given $best
        lappend result $slot $best
    }
    return $result
}

set bitgroups {}
foreach bit {0 1 2 3} {
    set pairs [expr {1 << $bit}]
    lappend bitgroups a$bit $pairs b$bit $pairs p$bit $pairs
}

# RESISTOR BANK
set bankpairs 47
set order {}
for {set i 0} {$i < $bankpairs} {incr i} { lappend order $i }
set inner [dict create]
dict set inner 0 sr
dict set inner 1 sg
foreach {slot group} [spread [lrange $order 2 end] $bitgroups] {
    dict set inner $slot s$group
}
set half {}
for {set i [expr {$bankpairs - 1}]} {$i >= 0} {incr i -1} {
    lappend half [list rsource [dict get $inner $i] vss]
}
set bank [list {rsource vss vss} {rsource vss vss} {rsource vss vss}]
lappend bank {*}$half {rsource sgb vss} {rsource sr vss} {*}[lreverse $half]
lappend bank {rsource vss vss} {rsource vss vss}
row sub $bank

# TAIL ARRAY
# 11 by 9 units about a centre unit, point-symmetric, in a ring of dummies.
set columns 11
set lines 9
set slots {}
for {set r 0} {$r < $lines} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set dx [expr {$c - ($columns - 1) / 2.0}]
        set dy [expr {$r - ($lines - 1) / 2.0}]
        if {$dy < 0 || ($dy == 0 && $dx < 0)} {
            lappend slots [list [expr {$dx * $dx + $dy * $dy}] $r $c]
        }
    }
}
set slots [lsort -real -index 0 $slots]
set cells [dict create]
set centre [list [expr {($lines - 1) / 2}] [expr {($columns - 1) / 2}]]
dict set cells $centre r
proc mirrorslot {r c} {
    global lines columns
    return [list [expr {$lines - 1 - $r}] [expr {$columns - 1 - $c}]]
}
proc setpair {slot group} {
    global cells
    lassign $slot radius r c
    dict set cells [list $r $c] $group
    dict set cells [mirrorslot $r $c] $group
}
setpair [lindex $slots 0] r
setpair [lindex $slots 1] g
setpair [lindex $slots end] dummy
setpair [lindex $slots end-1] dummy
foreach {slot group} [spread [lrange $slots 2 end-2] $bitgroups] {
    setpair $slot $group
}
proc unit {group} {
    switch -glob $group {
        r { return {tail xr iref sr} }
        g { return {tail gd iref sg} }
        a? - b? { return [list tail d$group iref s$group] }
        p? { return [list tail xp iref s$group] }
        default { return {tail vss vss vss} }
    }
}
set ringrow {}
for {set c 0} {$c < $columns + 2} {incr c} { lappend ringrow {tail vss vss vss} }
row sub $ringrow
for {set r 0} {$r < $lines} {incr r} {
    set devices [list {tail vss vss vss}]
    for {set c 0} {$c < $columns} {incr c} {
        lappend devices [unit [dict get $cells [list $r $c]]]
    }
    lappend devices {tail vss vss vss}
    row sub $devices
}
row sub $ringrow

# PAIRS
# Degeneration in ABBA order between dummies, then the cross-quad, right
# above the tail array to keep the tail nodes short. The pair sources are
# named apart from the mirror groups' (xa1 against sa1).
row sub {{rpair vss vss} {rpair xa1 taila} {rpair xb1 tailb} {rpair xb2 tailb} {rpair xa2 taila} {rpair vss vss}}
row sub {{pair vss vss vss} {pair a a xa1} {pair b b xb2} {pair vss vss vss}}
row sub {{pair vss vss vss} {pair a a xb1} {pair b b xa2} {pair vss vss vss}}

# PMOS SOURCES AND CASCODES
# Four rows of twelve source fingers, the upper two the lower two turned
# about the centre, so every bit of a, b and the reference has the block's
# centroid. Bit 0 of a and b take mirrored places next to the centre, where
# the reference's bit 0 and a dummy sit. The cascodes, one a finger, are
# drawn in two rows below the sources, next to the pairs, with the switches
# to the terminals at the right end of those rows.
set fingers {}
foreach bit {3 2 1} {
    set half [expr {1 << ($bit - 1)}]
    lappend fingers A$bit $half B$bit $half R$bit $half
}
lappend fingers dummy 1
set slots {}
for {set i 0} {$i < 22} {incr i} { lappend slots $i }
set lower {}
foreach {slot group} [spread $slots $fingers] { lappend lower $group }
set lower [linsert $lower 17 A0 R0]
set upper [lreverse $lower]
lset upper 6 B0
lset upper 5 dummy
set sourcerows [list [lrange $lower 0 11] [lrange $lower 12 23] [lrange $upper 0 11] [lrange $upper 12 23]]

proc sourcefinger {group} {
    if {$group eq "dummy"} { return {psource vdd vdd vdd} }
    set terminal [string index $group 0]
    set bit [string index $group 1]
    if {$terminal eq "R"} { return {psource xrf pref vdd} }
    return [list psource xs[string tolower $terminal]$bit pref vdd]
}

proc cascodes {group} {
    if {$group eq "dummy"} { return {} }
    set terminal [string index $group 0]
    set bit [string index $group 1]
    if {$terminal eq "R"} { return {{pcascode pref vcas xrf}} }
    set t [string tolower $terminal]
    return [list [list pcascode ys$t$bit vcas xs$t$bit]]
}

# the terminal and dump switches under one finger's cascode
proc switches {group} {
    if {$group eq "dummy"} { return {} }
    set terminal [string index $group 0]
    set bit [string index $group 1]
    if {$terminal eq "R"} { return {} }
    set t [string tolower $terminal]
    return [list [list pswitch $t cb$bit ys$t$bit] [list pswitch dump code$bit ys$t$bit]]
}

set built {}
set switching {}
foreach order $sourcerows {
    set sources [list {psource vdd vdd vdd}]
    set cascoderow {}
    set switchrow {}
    foreach group $order {
        lappend sources [sourcefinger $group]
        lappend cascoderow {*}[cascodes $group]
        lappend switchrow {*}[switches $group]
    }
    lappend sources {psource vdd vdd vdd}
    lappend built $sources $cascoderow
    lappend switching {*}$switchrow
}
# The switches on b fill the right end of the row next to the pairs and
# those on a the right end of the row above it, next to the spines, as the
# length of the terminal tracks sets the load on zref and on zero. The dump
# switches get a row of their own above the mirror cascodes.
lassign $built first firstcascodes second secondcascodes third thirdcascodes fourth fourthcascodes
set inner [concat $firstcascodes $secondcascodes $thirdcascodes $fourthcascodes]
set ona {}
set onb {}
set ondump {}
foreach device $switching {
    switch [lindex $device 1] {
        a { lappend ona $device }
        b { lappend onb $device }
        default { lappend ondump $device }
    }
}
set split [expr {[llength $inner] / 2}]
row well [list {pcascode vdd vdd vdd} {*}[lrange $inner 0 [expr {$split - 1}]] {*}$onb {pcascode vdd vdd vdd}]
row well [list {pcascode vdd vdd vdd} {*}[lrange $inner $split end] {*}$ona {pcascode vdd vdd vdd}]
row well $first
row well $second
row well $third
row well $fourth

# MIRROR CASCODES, START-UP, DUMP SWITCHES AND STEERING
set inverters {}
foreach bit {0 1 2 3} {
    lappend inverters [list pinv cb$bit code$bit vdd]
}
row well [list {pgate gd gd vdd} {pgate vc gd vdd} {pkick kick vss vdd} {*}$inverters \
    {psource nc pref vdd} {pcasdiode vcas vcas vdd} {pdumpsink vss vss dump}]
row well $ondump

set logic {}
foreach bit {0 1 2 3} {
    lappend logic [list ninv cb$bit code$bit vss]
}
row sub {{nprefcas pref vc xp} {nprefcas pref vc xp}}
row sub [list {nrefcas iref vc xr} {nlift vc vc sgb} {nkicksink kick iref vss} {nkick vdd kick iref} \
    {ncasbias nc nc vss} {ncasbias vcas nc vss} {ndump vdd vc dump} {*}$logic]

# One switch to the tail and one to dump for every two units, bit by bit.
set steering {}
foreach bit {0 1 2 3} {
    for {set i 0} {$i < (1 << $bit)} {incr i} {
        foreach tail {a b} {
            lappend steering [list nsteer tail$tail code$bit d$tail$bit] [list nsteer dump cb$bit d$tail$bit]
        }
    }
}
row sub $steering

# PLACEMENT
load core -silent
set tracks {}      ;# {net y xleft}
set taps {}        ;# {net y xleft xright}
set y 0
set previous ""
set xmax 0

proc terminals {kind x y} {
    # absolute terminals of a placed kind: {label x y}
    global kinds
    lassign [dict get $kinds $kind bbox] llx lly
    set out {}
    foreach t [dict get $kinds $kind terminals] {
        lassign $t label tx ty
        lappend out [list $label [expr {$x - $llx + $tx}] [expr {$y - $lly + $ty}]]
    }
    return $out
}

# a tap strip the width of a row, its Metal1 later run to the spine
proc tap {well x y width} {
    global tieh taps
    if {$well eq "well"} {
        set diffusion hvnsubdiff
        set net vdd
    } else {
        set diffusion hvpsubdiff
        set net vss
    }
    set right [expr {$x + $width}]
    rect $diffusion [expr {$x - 0.5}] $y [expr {$right + 0.5}] [expr {$y + $tieh}]
    rect ${diffusion}cont [expr {$x - 0.3}] [expr {$y + 0.22}] [expr {$right + 0.3}] [expr {$y + 0.38}]
    rect metal1 [expr {$x - 0.5}] [expr {$y + 0.12}] [expr {$right + 0.5}] [expr {$y + 0.48}]
    lappend taps [list $net [expr {$y + 0.3}] [expr {$x - 0.5}]]
}

proc netof {device label} {
    if {[lindex $device 0] in {rsource rpair}} {
        return [expr {$label eq "R1" ? [lindex $device 1] : [lindex $device 2]}]
    }
    switch [string index $label 0] {
        D { return [lindex $device 1] }
        G { return [lindex $device 2] }
        S { return [lindex $device 3] }
    }
    error "unknown terminal $label"
}

# The terminals and the tail nodes get an empty track or spine beside them
# ("-"), as their capacitance sets the flatness at 1 MHz. The terminals go
# to the two ends, apart from each other.
proc ordered {nets} {
    set result {}
    if {"b" in $nets} { lappend result b - }
    foreach net [lsort $nets] {
        if {$net ni {a b taila tailb}} { lappend result $net }
    }
    foreach net {taila tailb a} {
        if {$net in $nets} { lappend result - $net }
    }
    if {[lindex $result end] eq "-"} { set result [lrange $result 0 end-1] }
    if {[lindex $result 0] eq "-"} { set result [lrange $result 1 end] }
    return $result
}

proc rowwidth {devices} {
    global kinds devgap
    set width [expr {-$devgap}]
    foreach device $devices {
        lassign [dict get $kinds [lindex $device 0] bbox] llx lly urx ury
        set width [expr {$width + $urx - $llx + $devgap}]
    }
    return $width
}

# Rows are aligned on their right, by the spines, to keep narrow rows'
# tracks short (the terminals a and b above all).
foreach entry $rows {
    set xmax [expr {max($xmax, [rowwidth [lindex $entry 1]])}]
}

foreach entry $rows {
    lassign $entry well devices
    set resistors [expr {[lindex $devices 0 0] in {rsource rpair}}]

    set height 0
    foreach device $devices {
        lassign [dict get $kinds [lindex $device 0] bbox] llx lly urx ury
        set height [expr {max($height, $ury - $lly)}]
    }
    set width [rowwidth $devices]
    set x0 [expr {$xmax - $width}]

    if {$previous ne "" && $previous ne $well} {
        set y [expr {$y + $spacer}]
    }
    set wellbottom $y

    # taps
    if {!$resistors} {
        set ytap [expr {$y + $welledge}]
        tap $well $x0 $ytap $width
        set y [expr {$ytap + $tieh + $devgap}]
    }

    # lower channel, for the lower ends of resistors and short devices
    set lower {}
    foreach device $devices {
        set kind [lindex $device 0]
        if {$resistors} {
            set below [list [lindex $device 2]]
        } elseif {$kind in $downward} {
            set below [list [lindex $device 1] [lindex $device 3]]
        } else {
            set below {}
        }
        foreach net $below {
            if {$net ni $lower} { lappend lower $net }
        }
    }
    set lower [ordered $lower]
    set ylower [expr {$y + 0.5}]
    if {[llength $lower] > 0} {
        set y [expr {$ylower + [llength $lower] * $pitch + 0.5}]
    }

    # devices
    set x $x0
    set risers {}
    foreach device $devices {
        set kind [lindex $device 0]
        lassign [dict get $kinds $kind bbox] llx lly urx ury
        box [um $x] [um $y] [um $x] [um $y]
        getcell $kind
        foreach t [terminals $kind $x $y] {
            lassign $t label tx ty
            set net [netof $device $label]
            set gate [expr {[string index $label 0] eq "G"}]
            set down [expr {($resistors && $label eq "R2") || ($kind in $downward && !$gate)}]
            if {$gate && $kind ni $downward} {
                # the gate via on a Metal1 pad over the poly contact
                rect metal1 [expr {$tx - 0.15}] [expr {$ty - 0.105}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
                via via1 $tx $ty
            }
            if {$kind in $downward && !$gate} {
                # Metal1 area on the narrow source and drain
                rect metal1 [expr {$tx - 0.1}] [expr {$ty - 0.45}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
            }
            lappend risers [list $net $tx $ty $down $gate]
        }
        set x [expr {$x + $urx - $llx + $devgap}]
    }
    set top [expr {$y + $height}]
    puts "row [lindex $devices 0 0] at [snap $y] to [snap $top]"

    # upper channel
    set upper {}
    foreach r $risers {
        lassign $r net tx ty down gate
        if {!$down && $net ni $upper} { lappend upper $net }
    }
    set upper [ordered $upper]
    set yupper [expr {$top + 1.0}]

    # risers and their vias onto the tracks
    foreach r $risers {
        lassign $r net tx ty down gate
        if {$down} {
            set yt [expr {$ylower + [lsearch -exact $lower $net] * $pitch + $trackw / 2}]
            rect metal2 [expr {$tx - $riserw / 2}] [expr {$yt - 0.15}] [expr {$tx + $riserw / 2}] $ty
        } else {
            set yt [expr {$yupper + [lsearch -exact $upper $net] * $pitch + $trackw / 2}]
            set from [expr {$gate ? $ty - 0.15 : $ty}]
            rect metal2 [expr {$tx - $riserw / 2}] $from [expr {$tx + $riserw / 2}] [expr {$yt + 0.15}]
        }
        via via2 $tx $yt
        if {![info exists left($net,$yt)] || $tx < $left($net,$yt)} {
            set left($net,$yt) $tx
        }
    }
    foreach key [array names left] {
        lassign [split $key ,] net yt
        lappend tracks [list $net $yt $left($key)]
    }
    array unset left

    set y [expr {$yupper + [llength $upper] * $pitch + 0.5}]
    if {!$resistors} {
        # a second tap above the channel, as a tall row or one over a lower
        # channel reaches past 20 um from the tap below it
        tap $well $x0 $y $width
        set y [expr {$y + $tieh + $welledge}]
    }
    if {$well eq "well"} {
        rect nwell [expr {$x0 - $welledge}] $wellbottom [expr {$xmax + $welledge}] $y
    }
    set previous $well
}

# closing tap above the last NMOS row
set ytop $y

# SPINES
# One vertical Metal2 line a net, right of the rows; tracks and taps end on it.
set nets {}
foreach t [concat $tracks $taps] {
    set net [lindex $t 0]
    if {$net ni $nets} { lappend nets $net }
}
set ports {vdd vss iref code0 code1 code2 code3 a b}
set power {vdd vss}
set signal {}
foreach net [ordered $nets] {
    if {$net ni $power} { lappend signal $net }
}
set xs [expr {$xmax + 3.0}]
foreach net $power {
    set spinex($net) [expr {$xs + $powerw / 2}]
    set spinewidth($net) $powerw
    set xs [expr {$xs + $powerw + 1.0}]
}
foreach net $signal {
    if {$net eq "-"} {
        set xs [expr {$xs + $spinepitch}]
        continue
    }
    set spinex($net) [expr {$xs + $spinew / 2}]
    set spinewidth($net) $spinew
    set xs [expr {$xs + $spinepitch}]
}
set xright $xs

foreach net $nets {
    set ylow 1e9
    set yhigh -1e9
    set sx $spinex($net)
    foreach t $tracks {
        lassign $t tnet yt xl
        if {$tnet ne $net} continue
        rect metal3 [expr {$xl - 0.15}] [expr {$yt - $trackw / 2}] [expr {$sx + 0.15}] [expr {$yt + $trackw / 2}]
        via via2 $sx $yt
        set ylow [expr {min($ylow, $yt)}]
        set yhigh [expr {max($yhigh, $yt)}]
    }
    foreach t $taps {
        lassign $t tnet yt xl
        if {$tnet ne $net} continue
        rect metal1 $xl [expr {$yt - 0.18}] [expr {$sx + 0.15}] [expr {$yt + 0.18}]
        via via1 $sx $yt
        set ylow [expr {min($ylow, $yt)}]
        set yhigh [expr {max($yhigh, $yt)}]
    }
    set half [expr {$spinewidth($net) / 2}]
    rect metal2 [expr {$sx - $half}] [expr {$ylow - 0.3}] [expr {$sx + $half}] [expr {$yhigh + 0.3}]
    set labelat($net) [list $sx [expr {$yhigh + 0.2}]]
}

# LABELS
# On plain Metal2 above a spine's last via. The inner nets that the benches
# probe are labelled too, after the ports are made, so that the extraction
# keeps their names.
proc spinelabel {net} {
    global labelat
    lassign $labelat($net) x y
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal2
}
foreach net $ports { spinelabel $net }
port makeall
foreach net {taila tailb pref vc vcas kick} { spinelabel $net }
foreach net $ports {
    if {$net ni $nets} { error "port $net has no spine" }
}

select top cell
puts "core: [box values]"
cd $root
gds write build/layout/core.gds
quit -noprompt
