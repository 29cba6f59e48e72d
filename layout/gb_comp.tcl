# gb_comp layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# ---- read the schematic -----------------------------------------------------------------------

proc read_subckts {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set subckts [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current ports [lrange $words 2 end]
            dict set subckts $current lines {}
        } elseif {$key eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with subckts $current { lappend lines $words }
        }
    }
    return $subckts
}

# flatten gb_comp into devices: name -> {model nets w l}
proc flatten {subckts cell prefix map} {
    global devices
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} continue
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            dict set devices $prefix$name [list [string range $model 14 end] $nets \
                [dict get $params w] [dict get $params l]]
        } else {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets { dict set inner $port $net }
            flatten $subckts $model $prefix$name/ $inner
        }
    }
}

set devices [dict create]
set subckts [read_subckts [file join $root cells gb_comp.spice]]
set ports [dict get $subckts gb_comp ports]
set identity [dict create]
foreach port $ports { dict set identity $port $port }
flatten $subckts gb_comp "" $identity
puts "gb_comp: [dict size $devices] devices read"

# ---- placement ---------------------------------------------------------------------------------
# A row is {kind body elements}. An element is a device name, {name flip} (drain on the left),
# {name w W} (one finger of a device split in parallel), {dummy MODEL W L} or tap.

# trim units, common centroid: 3, 2, 1, 0 LSB groups, H the mid-code half units, C the CAL one
set pattern {
    {3 2 3 1 3 2 3}
    {3 H 2 3 2 H 3}
    {1 3 0 C 0 3 1}
    {3 H 2 3 2 H 3}
    {3 2 3 1 3 2 3}
}
set pool(3) {}; foreach s {a b c d e f g h i j k l m n o p} { lappend pool(3) XU3$s/XU }
set pool(2) {}; foreach s {a b c d e f g h} { lappend pool(2) XU2$s/XU }
set pool(1) {}; foreach s {a b c d} { lappend pool(1) XU1$s/XU }
set pool(0) {XU0a/XU XU0b/XU}
set pool(H) {XUH1/XU XUH3/XU XUH4/XU XUH2/XU}
set pool(C) {XUC/XU}
set unit_dummy {dummy nfet_01v8_lvt 4 16}
set unit_rows {}
foreach line $pattern {
    set elements [list tap $unit_dummy]
    foreach g $line {
        lappend elements [lindex $pool($g) 0]
        set pool($g) [lrange $pool($g) 1 end]
    }
    lappend elements $unit_dummy tap
    lappend unit_rows [list nmos VSS $elements]
}

set diode_dummy {dummy nfet_01v8_lvt 2 8}
set rows {}
lappend rows [list nmos VSS [list tap $diode_dummy XDB1/XU XDC1/XU XDD1/XU XDE1/XU \
    XDE2/XU XDD2/XU XDC2/XU XDB2/XU $diode_dummy tap]]
lappend rows [list nmos VSS [list tap $diode_dummy XDB3/XU XDC3/XU XDD3/XU XDE3/XU \
    XDE4/XU XDD4/XU XDC4/XU XDB4/XU $diode_dummy tap]]
set rows [concat $rows $unit_rows]

set core_devices {XM1 XM2 XMT XMB XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10 XXN XXP XYN XYP XXR XYR
    XWX0 XWX1 XWX2 XWX3 XWXH XWXC XWY0 XWY1 XWY2 XWY3 XWYH XWYC XG2N XG2P}
foreach gate {XG1 XEN XEL1 XEL2 XL1 XL2} {
    foreach d {XN1 XN2 XP1 XP2} { lappend core_devices $gate/$d }
}
lappend core_devices XEI/XN XEI/XP XL1/XN3 XL1/XP3 XL2/XN3 XL2/XP3
set core_half_width 11.5

# the hand-drawn core (below), with an empty row under it so that the core's exports down have a
# channel of their own
lappend rows spacer
lappend rows core
# the rest in netlist order: NMOS and PMOS rows in turn, then the PMOS on INN
lappend rows auto
# replica and its mirror
lappend rows {nmos VSS {tap XR1 XR2 XR3 XR4 XR5 XR6 XR7 XR8 tap}}
lappend rows {nmos VSS {tap XR9 XR10 XR11 XR12 XR13 XR14 XR15 XR16 tap}}
lappend rows {pmos VDD {tap XPM1 XPM3 XPD XPM5 XPM7 tap}}
lappend rows {pmos VDD {tap XPM2 XPM4 XPM6 XPM8 tap}}

# ---- geometry ----------------------------------------------------------------------------------

set ds 0.5           ;# source and drain diffusion beside the gate, contacted at its outer edge
set gap 0.5          ;# between elements
set gap_vt 1.0       ;# between elements of different threshold implants
set pitch 0.5        ;# metal2 tracks
set track 0.28
set column_pitch 0.8 ;# metal3 columns
set row_limit 80.0   ;# auto rows are filled up to this width

proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc r {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc kind_of {model} {
    if {[string match nfet* $model]} { return nmos }
    return pmos
}

proc gate_layer {model} {
    return [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos
        pfet_01v8_lvt pmoslvt pfet_01v8_hvt pmoshvt} $model]
}

# expand the auto rows from the devices not placed by hand
set placed [dict create]
foreach row $rows {
    if {$row eq "auto" || $row eq "spacer"} continue
    if {$row eq "core"} {
        foreach name $core_devices { dict set placed $name 1 }
        continue
    }
    foreach e [lindex $row 2] { dict set placed [lindex $e 0] 1 }
}

proc fill_rows {kind body} {
    global devices placed ds gap_vt row_limit
    set result {}
    set line [list tap]
    set width 0
    dict for {name device} $devices {
        lassign $device model nets w l
        if {[dict exists $placed $name] || [string match cap* $model]} continue
        if {[kind_of $model] ne $kind} continue
        if {$kind eq "pmos" && [lindex $nets 3] ne $body} continue
        dict set placed $name 1
        set step [expr {2 * $ds + $l + $gap_vt}]
        if {$width + $step > $row_limit} {
            lappend line tap
            lappend result [list $kind $body $line]
            set line [list tap]
            set width 0
        }
        lappend line $name
        set width [expr {$width + $step}]
    }
    if {[llength $line] > 1} { lappend result [list $kind $body [concat $line tap]] }
    return $result
}

set expanded {}
foreach row $rows {
    if {$row ne "auto"} { lappend expanded $row; continue }
    set n_rows [fill_rows nmos VSS]
    set p_rows [fill_rows pmos VDD]
    set i_rows [fill_rows pmos INN]
    for {set i 0} {$i < max([llength $n_rows], [llength $p_rows])} {incr i} {
        if {$i < [llength $n_rows]} { lappend expanded [lindex $n_rows $i] }
        if {$i < [llength $p_rows]} { lappend expanded [lindex $p_rows $i] }
    }
    set expanded [concat $expanded $i_rows]
}
set rows $expanded
dict for {name device} $devices {
    if {![dict exists $placed $name] && ![string match cap* [lindex $device 0]]} {
        error "device $name is not placed"
    }
}

# body taps at most about 12 um apart (latch-up rules LU.2 and LU.3)
proc element_length {e} {
    global devices ds
    set name [lindex $e 0]
    if {$name eq "tap"} { return 0.5 }
    if {$name eq "dummy"} { return [expr {2 * $ds + [lindex $e 3]}] }
    return [expr {2 * $ds + [lindex [dict get $devices $name] 3]}]
}
set tapped {}
foreach row $rows {
    if {$row in {core spacer}} { lappend tapped $row; continue }
    lassign $row kind body elements
    set line {}
    set run 0
    foreach e $elements {
        if {[lindex $e 0] eq "tap"} {
            set run 0
        } elseif {$run + [element_length $e] > 12.0 && $run > 0} {
            lappend line tap
            set run 0
        }
        lappend line $e
        if {[lindex $e 0] ne "tap"} { set run [expr {$run + [element_length $e] + 0.6}] }
    }
    lappend tapped [list $kind $body $line]
}
set rows $tapped

# element sizes: {model w l nets flip} or {tap}
proc element_info {e kind body} {
    global devices
    set name [lindex $e 0]
    if {$name eq "tap"} { return [list tap] }
    if {$name eq "dummy"} {
        lassign $e - model w l
        return [list $model $w $l [list VSS VSS VSS VSS] 0]
    }
    lassign [dict get $devices $name] model nets w l
    set flip 0
    foreach {key value} [lrange $e 1 end] {
        if {$key eq "w"} { set w $value }
    }
    if {[lsearch [lrange $e 1 end] flip] >= 0} { set flip 1 }
    return [list $model $w $l $nets $flip]
}

# widths of the rows, so each can be centred
set widths {}
foreach row $rows {
    if {$row eq "core"} { lappend widths [expr {2 * $core_half_width}]; continue }
    if {$row eq "spacer"} { lappend widths 0.0; continue }
    lassign $row kind body elements
    set x 0
    set last ""
    foreach e $elements {
        set info [element_info $e $kind $body]
        if {[lindex $info 0] eq "tap"} {
            set size 0.5
            set vt tap
        } else {
            set size [expr {2 * $ds + [lindex $info 2]}]
            set vt [lindex $info 0]
        }
        if {$last ne ""} { set x [expr {$x + ($vt ne $last && $last ne "tap" && $vt ne "tap" ? $gap_vt : $gap)}] }
        set x [expr {$x + $size}]
        set last $vt
    }
    lappend widths $x
}
set block_width [tcl::mathfunc::max {*}$widths]
set centre [expr {$block_width / 2.0}]

# ---- hand-drawn core ----------------------------------------------------------------------------
# The StrongARM with its tail, clock buffer, pass gates, holds and steering switches, and the
# output latch's and done gate's inputs on P and Q, in core coordinates: x from the centre line,
# y up from the core's bottom edge, X side left and Y side right. X, Y, XS, YS, P, Q and S stay on
# li and metal1, CLKT runs on a metal3 spine up the centre line, and every other net leaves on
# metal2 through the top or bottom edge to the channel there.


proc cr {layer x1 y1 x2 y2} {
    global core_x core_y
    r $layer [expr {$core_x + min($x1, $x2)}] [expr {$core_y + min($y1, $y2)}] \
        [expr {$core_x + max($x1, $x2)}] [expr {$core_y + max($y1, $y2)}]
}

# wires along one axis, by their centre line
proc wire {layer half x1 y1 x2 y2} {
    cr $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}
proc wl {x1 y1 x2 y2} { wire li 0.085 $x1 $y1 $x2 $y2 }
proc w1 {x1 y1 x2 y2} { wire m1 0.115 $x1 $y1 $x2 $y2 }
proc wn {x1 y1 x2 y2} { wire m1 0.07 $x1 $y1 $x2 $y2 }
proc w2 {x1 y1 x2 y2} { wire m2 0.1 $x1 $y1 $x2 $y2 }
proc w3 {x1 y1 x2 y2} { wire m3 0.185 $x1 $y1 $x2 $y2 }

# contacts, metal before the cut
proc mc {x y} {
    wire li 0.085 $x $y $x $y
    wire m1 0.145 $x $y $x $y
    wire mcon 0.085 $x $y $x $y
}
proc v1 {x y} {
    cr m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cr m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire via1 0.13 $x $y $x $y
}
proc v2 {x y} {
    wire m2 0.185 $x $y $x $y
    wire m3 0.185 $x $y $x $y
    wire via2 0.14 $x $y $x $y
}

# a net leaves the core on metal2 from an m1 pad at (x, y) to the top (t) or bottom (b) edge
proc export {net x y side} {
    global core_x core_y core_top core_index terminals
    if {$side eq "t"} {
        set edge $core_top
        set channel $core_index
    } else {
        set edge 0.0
        set channel [expr {$core_index - 1}]
    }
    v1 $x $y
    w2 $x $y $x $edge
    v1 $x $edge
    lappend terminals [list $net [expr {$core_x + $x}] [expr {$core_y + $edge}] $channel]
}

proc diff_of {model} { return [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}] }
proc cont_of {model} { return [expr {[string match nfet* $model] ? "ndc" : "pdc"}] }

# gate contact pad centred at (x, y)
proc gate_pad {x y} {
    cr poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cr li [expr {$x - 0.085}] [expr {$y - 0.185}] [expr {$x + 0.085}] [expr {$y + 0.185}]
    cr pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A strip of devices along x from x0, diffusion from y to y + w. Items: {d}, a contacted region
# 0.3 wide ({d 0.4} for wider); u, an uncontacted one; {g L side}, a gate with its pad on top (t),
# bottom (b) or none (n). Returns each item's centre; pads sit 0.415 beyond the diffusion.
proc hstrip {x0 y w model items} {
    set diff [diff_of $model]
    set cont [cont_of $model]
    set gate [gate_layer $model]
    set yt [expr {$y + $w}]
    set x $x0
    set centres {}
    foreach item $items {
        lassign $item kind a b
        switch $kind {
            d {
                set size [expr {$a eq "" ? 0.3 : $a}]
                set xc [expr {$x + $size / 2.0}]
                cr $diff $x $y [expr {$x + $size}] $yt
                cr li [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] $yt
                cr $cont [expr {$xc - 0.085}] [expr {$y + 0.08}] [expr {$xc + 0.085}] [expr {$yt - 0.08}]
                set x [expr {$x + $size}]
            }
            u {
                set size [expr {$a eq "" ? 0.25 : $a}]
                set xc [expr {$x + $size / 2.0}]
                cr $diff $x $y [expr {$x + $size}] $yt
                set x [expr {$x + $size}]
            }
            g {
                set x2 [expr {$x + $a}]
                set xc [expr {($x + $x2) / 2.0}]
                cr $diff $x $y $x2 $yt
                cr $gate $x $y $x2 $yt
                cr poly $x [expr {$y - 0.13}] $x2 $y
                cr poly $x $yt $x2 [expr {$yt + 0.13}]
                if {$b eq "t"} {
                    cr poly $x $yt $x2 [expr {$yt + 0.3}]
                    gate_pad $xc [expr {$yt + 0.415}]
                } elseif {$b eq "b"} {
                    cr poly $x [expr {$y - 0.3}] $x2 $y
                    gate_pad $xc [expr {$y - 0.415}]
                }
                set x $x2
            }
        }
        lappend centres $xc
    }
    return $centres
}

# A strip hanging down from ytop, centred on x, w wide. Items: {d}; {g L side at}, side l or r,
# the pad's centre at `at` below the gate's top edge. Returns each item's centre y; pads sit 0.305
# beyond the diffusion.
proc vstrip {x ytop w model items} {
    set diff [diff_of $model]
    set cont [cont_of $model]
    set gate [gate_layer $model]
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y $ytop
    set centres {}
    foreach item $items {
        lassign $item kind a b at
        if {$kind eq "d"} {
            set yc [expr {$y - 0.15}]
            cr $diff $x1 [expr {$y - 0.3}] $x2 $y
            cr li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
            cr $cont [expr {$x1 + 0.08}] [expr {$yc - 0.085}] [expr {$x2 - 0.08}] [expr {$yc + 0.085}]
            set y [expr {$y - 0.3}]
        } else {
            set yb [expr {$y - $a}]
            set yc [expr {$a < 0.33 ? $y - $a / 2.0 : $y - $at}]
            cr $diff $x1 $yb $x2 $y
            cr $gate $x1 $yb $x2 $y
            set s [expr {$b eq "r" ? 1 : -1}]
            set edge [expr {$b eq "r" ? $x2 : $x1}]
            set far [expr {$b eq "r" ? $x1 : $x2}]
            cr poly $far $yb [expr {$far - $s * 0.13}] $y
            cr poly $edge $yb [expr {$edge + $s * 0.13}] $y
            cr poly $edge [expr {max($yb, $yc - 0.165)}] [expr {$edge + $s * 0.14}] [expr {min($y, $yc + 0.165)}]
            gate_pad [expr {$edge + $s * 0.305}] $yc
            set y $yb
        }
        lappend centres $yc
    }
    return $centres
}

# A logic cell: PMOS and NMOS strips facing each other across a 2.4 um gap, the gate lines running
# through it to pads at height a (0.5 from the PMOS) or b (1.4). ep: the PMOS edge at the gap;
# s = 1 with the PMOS below. cols: regions {pnet nnet width} (u: uncontacted) and gates
# {lp ln pad pmodel}. VDD and VSS regions run on li to the rails; returns the column centres.
proc lcell {x0 ep s wp pmodel cols} {
    set en [expr {$ep + $s * 2.4}]
    set py [expr {$ep - $s * $wp}]
    set ny [expr {$en + $s * 0.42}]
    set rails [list [expr {$ep - $s * 1.24}] [expr {$en + $s * 0.82}]]
    set x $x0
    set centres {}
    foreach c $cols {
        if {![string is double [lindex $c 0]]} {
            lassign $c pnet nnet w
            set xc [expr {$x + $w / 2.0}]
            cr pdiff $x $ep [expr {$x + $w}] $py
            cr ndiff $x $en [expr {$x + $w}] $ny
            foreach net [list $pnet $nnet] y1 [list $ep $en] y2 [list $py $ny] cont {pdc ndc} \
                    rail $rails power {VDD VSS} {
                if {$net eq "u"} continue
                cr li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
                cr $cont [expr {$xc - 0.085}] [expr {min($y1, $y2) + 0.08}] [expr {$xc + 0.085}] \
                    [expr {max($y1, $y2) - 0.08}]
                if {$net eq $power} { cr li [expr {$xc - 0.085}] $y2 [expr {$xc + 0.085}] $rail }
            }
        } else {
            lassign $c lp ln pad model
            if {$model eq ""} { set model $pmodel }
            set w [expr {max($lp, $ln)}]
            set xc [expr {$x + $w / 2.0}]
            cr pdiff $x $ep [expr {$x + $w}] $py
            cr ndiff $x $en [expr {$x + $w}] $ny
            cr [gate_layer $model] [expr {$xc - $lp / 2.0}] $ep [expr {$xc + $lp / 2.0}] $py
            cr nmos [expr {$xc - $ln / 2.0}] $en [expr {$xc + $ln / 2.0}] $ny
            cr poly [expr {$xc - $lp / 2.0}] [expr {$py - $s * 0.13}] [expr {$xc + $lp / 2.0}] [expr {$ep + $s * 0.13}]
            cr poly [expr {$xc - $ln / 2.0}] [expr {$en - $s * 0.13}] [expr {$xc + $ln / 2.0}] [expr {$ny + $s * 0.13}]
            set lg [expr {max($lp, $ln)}]
            set narrow [expr {$en - $s * 0.2}]
            cr poly [expr {$xc - $lg / 2.0}] $ep [expr {$xc + $lg / 2.0}] $narrow
            cr poly [expr {$xc - $ln / 2.0}] $narrow [expr {$xc + $ln / 2.0}] $en
            gate_pad $xc [expr {$ep + $s * ($pad eq "a" ? 0.5 : 1.4)}]
        }
        set x [expr {$x + $w}]
        lappend centres $xc
    }
    return $centres
}

proc ptap {x y} {
    cr psubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cr li [expr {$x - 0.085}] [expr {$y - 0.25}] [expr {$x + 0.085}] [expr {$y + 0.25}]
    cr psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mc $x $y
}
proc ntap {x y} {
    cr nsubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cr li [expr {$x - 0.085}] [expr {$y - 0.25}] [expr {$x + 0.085}] [expr {$y + 0.25}]
    cr nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mc $x $y
}

# levels, from the bottom edge up
set core_levels [dict create]
proc level {name y} { global core_levels; dict set core_levels $name $y }
level mb 1.0           ;# tail source, 16.6 um tall on the centre line
level mt 19.0          ;# top of the tail switch
level pair 19.7
level st 18.7          ;# top of the steering stacks
level nb 21.65
level a1a 23.45
level a2 25.09
level a1b 26.9
level a3 28.25
level r1 30.84          ;# output latch and done gate row: PMOS top edge
level r2 37.28          ;# clock and done latch row: PMOS bottom edge
set core_top 39.19

# One half of the StrongARM: s = -1 draws the X side, 1 the Y side. Coordinates below are the
# X side's; the net map turns them into the Y side's.
proc core_half {s} {
    global core_levels
    foreach {k v} [dict get $core_levels] { set $k $v }
    set n [dict create X X XS XS P P Q Q GP GP EV EV EVB EVB OUTP OUTP n1 XL1/n1 \
        s0 SX0 s1 SX1 s2 SX2 s3 SX3 sh SXH sc SXC]
    if {$s > 0} {
        set n [dict create X Y XS YS P Q Q P GP GN EV EV EVB EVB OUTP OUTN n1 XL2/n1 \
            s0 SY0 s1 SY1 s2 SY2 s3 SY3 sh SYH sc VSS]
    }
    set m [expr {-$s}]   ;# x * m mirrors the X side's coordinates

    # steering stacks: switch drains on XS at the top, pads outward
    set xs_x {}
    set x -3.4
    set prev 0.42
    foreach {w model l pin drain} [list 0.84 nfet_01v8 0.3 s3 D3 0.42 nfet_01v8 0.5 s2 D2 0.42 nfet_01v8 2 s1 D1 0.42 nfet_01v8 4 s0 D0 \
            0.42 nfet_01v8 8 sh DH 0.42 nfet_01v8 8 sc DC] {
        if {[llength $xs_x] > 0} { set x [expr {$x - ($prev / 2.0 + 0.85 + $w / 2.0)}] }
        set prev $w
        set at [expr {$l < 1 ? $l - 0.165 : 0.5}]
        lassign [vstrip [expr {$x * $m}] $st $w $model [list d [list g $l [expr {$s < 0 ? "l" : "r"}] $at] d]] \
            top gy bottom
        lappend xs_x $x
        set pad_x [expr {($x - $w / 2.0 - 0.305) * $m}]
        mc $pad_x $gy
        set gate_net [expr {[dict exists $n $pin] ? [dict get $n $pin] : $pin}]
        export $gate_net $pad_x $gy b
        mc [expr {$x * $m}] $bottom
        export $drain [expr {$x * $m}] $bottom b
        wl [expr {$x * $m}] $top [expr {$x * $m}] [expr {$st + 0.25}]
        mc [expr {$x * $m}] [expr {$st + 0.25}]
    }
    # XS along the tops and up to the latch row
    wn [expr {-3.4 * $m}] [expr {$st + 0.25}] [expr {[lindex $xs_x end] * $m}] [expr {$st + 0.25}]
    wn [expr {-3.4 * $m}] [expr {$st + 0.25}] [expr {-3.4 * $m}] [expr {$nb + 0.21}]
    wn [expr {-3.4 * $m}] [expr {$nb + 0.21}] [expr {-1.8 * $m}] [expr {$nb + 0.21}]

    # substrate tap beside the pair
    ptap [expr {-5.6 * $m}] [expr {$pair + 0.5}]
    export VSS [expr {-5.6 * $m}] [expr {$pair + 0.5}] t

    # pass gate and latch NMOS: XS, EV, X, Q, P
    if {$s < 0} {
        hstrip -1.95 $nb 0.42 nfet_01v8_lvt {d {g 0.15 t} {d 0.4} {g 0.25 t} d}
    } else {
        hstrip 0.55 $nb 0.42 nfet_01v8_lvt {d {g 0.25 b} {d 0.4} {g 0.15 t} d}
    }
    set nbt [expr {$nb + 0.42}]
    # EV out to its column
    wl [expr {-1.575 * $m}] [expr {$nbt + 0.415}] [expr {-2.7 * $m}] [expr {$nbt + 0.415}]
    mc [expr {-2.7 * $m}] [expr {$nbt + 0.415}]
    v1 [expr {-2.7 * $m}] [expr {$nbt + 0.415}]

    # hold: VDD, EVB, XS beside the pass gate; VDD leaves upward
    hstrip [expr {$s < 0 ? -3.55 : 2.45}] $nb 0.42 nfet_01v8_lvt {d {g 0.5 b} d}
    wl [expr {-2.6 * $m}] [expr {$nb + 0.21}] [expr {-1.8 * $m}] [expr {$nb + 0.21}]
    mc [expr {-2.95 * $m}] [expr {$nb - 0.415}]
    v1 [expr {-2.95 * $m}] [expr {$nb - 0.415}]
    wl [expr {-3.4 * $m}] $nb [expr {-3.4 * $m}] [expr {$nbt + 0.8}]
    wl [expr {-3.4 * $m}] [expr {$nbt + 0.8}] [expr {-4.3 * $m}] [expr {$nbt + 0.8}]
    mc [expr {-4.3 * $m}] [expr {$nbt + 0.8}]
    v1 [expr {-4.3 * $m}] [expr {$nbt + 0.8}]
    w2 [expr {-4.3 * $m}] [expr {$nbt + 0.8}] [expr {-4.3 * $m}] [expr {$r1 - 1.24}]
    v1 [expr {-4.3 * $m}] [expr {$r1 - 1.24}]
    mc [expr {-4.3 * $m}] [expr {$r1 - 1.24}]
    # XS, X and P on metal1
    mc [expr {-1.8 * $m}] [expr {$nb + 0.21}]
    mc [expr {-1.3 * $m}] [expr {$nb + 0.21}]
    mc [expr {-0.7 * $m}] [expr {$nb + 0.21}]
    # X from the pair on li
    wl [expr {-1.42 * $m}] [expr {$pair + 0.5}] [expr {-1.42 * $m}] [expr {$nb + 0.1}]

    # pass gate PMOS: XS, EVB, X
    if {$s < 0} {
        hstrip -2.1 $a1a 0.42 pfet_01v8_lvt {d {g 0.35 t} d}
    } else {
        hstrip 1.15 $a1a 0.42 pfet_01v8_lvt {d {g 0.35 t} d}
    }
    set a1at [expr {$a1a + 0.42}]
    wl [expr {-1.625 * $m}] [expr {$a1at + 0.415}] [expr {-3.15 * $m}] [expr {$a1at + 0.415}]
    mc [expr {-3.15 * $m}] [expr {$a1at + 0.415}]
    v1 [expr {-3.15 * $m}] [expr {$a1at + 0.415}]
    w2 [expr {-3.15 * $m}] [expr {$nb - 0.415}] [expr {-3.15 * $m}] [expr {$a1at + 0.415}]
    wn [expr {-1.8 * $m}] [expr {$nb + 0.21}] [expr {-1.8 * $m}] [expr {$a1a - 0.3}]
    wn [expr {-1.8 * $m}] [expr {$a1a - 0.3}] [expr {-1.95 * $m}] [expr {$a1a - 0.3}]
    wn [expr {-1.95 * $m}] [expr {$a1a - 0.3}] [expr {-1.95 * $m}] [expr {$a1a + 0.21}]
    mc [expr {-1.95 * $m}] [expr {$a1a + 0.21}]
    mc [expr {-1.3 * $m}] [expr {$a1a + 0.21}]

    # X precharge: X, CLKT, VDD; VDD in on li to the centre line
    if {$s < 0} {
        hstrip -1.45 $a2 0.42 pfet_01v8 {d {g 0.15 t} d}
    } else {
        hstrip 0.7 $a2 0.42 pfet_01v8 {d {g 0.15 t} d}
    }
    mc [expr {-1.3 * $m}] [expr {$a2 + 0.21}]
    wn [expr {-1.3 * $m}] [expr {$nb + 0.21}] [expr {-1.3 * $m}] [expr {$a2 + 0.21}]
    wl [expr {-0.85 * $m}] [expr {$a2 + 0.21}] 0 [expr {$a2 + 0.21}]

    # P from the latch row to the output latch row
    wn [expr {-0.7 * $m}] [expr {$nb + 0.21}] [expr {-0.7 * $m}] [expr {$nb + 1.17}]
    wn [expr {-0.7 * $m}] [expr {$nb + 1.17}] [expr {-0.5 * $m}] [expr {$nb + 1.17}]
    wn [expr {-0.5 * $m}] [expr {$nb + 1.17}] [expr {-0.5 * $m}] [expr {$r1 + 0.5}]
}

proc draw_core {index y} {
    global core_x core_y core_index centre core_levels core_top painting
    set core_x $centre
    set core_y $y
    set core_index $index
    foreach {k v} [dict get $core_levels] { set $k $v }

    # tail source, tail switch and the pair's common node
    lassign [vstrip 0 [expr {$mt - 1.4}] 0.42 nfet_01v8_lvt {d {g 16 r 15.3} d}] f_y inn_y vss_y
    mc 0.515 $inn_y
    export INN 0.515 $inn_y b
    mc 0 $vss_y
    export VSS 0 $vss_y b
    ptap -0.9 $vss_y
    export VSS -0.9 $vss_y b
    lassign [vstrip 0 $mt 0.84 nfet_01v8 {d {g 0.5 r 0.25} d}] s_y clkt_y f2_y
    wl 0 $f_y 0 $f2_y
    wl 0 $s_y 0 [expr {$pair + 0.5}]
    mc 0.725 $clkt_y
    v1 0.725 $clkt_y
    v2 0.725 $clkt_y
    w3 0.725 $clkt_y 0 $clkt_y

    # input pair, two fingers each, poly dummies at the ends
    hstrip -2.75 $pair 1.0 nfet_01v8_lvt {d {g 1 b} d {g 1 b} d {g 1 b} d {g 1 b} d}
    foreach xd {-3.9 2.9} {
        cr poly $xd [expr {$pair - 0.13}] [expr {$xd + 1.0}] [expr {$pair + 1.13}]
    }
    wl -1.95 [expr {$pair - 0.415}] -0.65 [expr {$pair - 0.415}]
    wl 1.95 [expr {$pair - 0.415}] 0.65 [expr {$pair - 0.415}]
    mc -1.95 [expr {$pair - 0.415}]
    export GP -1.95 [expr {$pair - 0.415}] b
    mc 1.95 [expr {$pair - 0.415}]
    export GN 1.95 [expr {$pair - 0.415}] b
    foreach xs {-2.6 0 2.6} { mc $xs [expr {$pair + 0.85}] }
    w1 -2.6 [expr {$pair + 0.85}] 2.6 [expr {$pair + 0.85}]

    core_half -1
    core_half 1

    # cross-coupled gates of the latch NMOS
    set nbt [expr {$nb + 0.42}]
    wl -0.975 [expr {$nbt + 0.415}] 0.7 [expr {$nbt + 0.415}]
    wl 0.7 $nbt 0.7 [expr {$nbt + 0.415}]
    wl 0.975 [expr {$nb - 0.415}] -0.7 [expr {$nb - 0.415}]
    wl -0.7 $nb -0.7 [expr {$nb - 0.415}]

    # nwell tap and VDD up the centre line to the logic rows' rail
    # on metal2, clear of P and Q on metal1
    ntap 0 [expr {$a2 - 0.55}]
    mc 0 [expr {$a2 + 0.21}]
    mc 0 [expr {$r1 - 1.24}]
    foreach yv [list [expr {$a2 - 0.55}] [expr {$a2 + 0.21}] [expr {$a1b + 0.21}] [expr {$a3 + 0.21}] \
            [expr {$r1 - 1.24}]] {
        v1 0 $yv
    }
    w2 0 [expr {$a2 - 0.55}] 0 [expr {$r1 - 1.24}]

    # EV and EVB: the right side joins the left one across the latch row, the left one rises to
    # the done latch row
    set nbt [expr {$nb + 0.42}]
    w2 -2.7 [expr {$nbt + 0.415}] 2.7 [expr {$nbt + 0.415}]
    w2 -3.15 [expr {$nb - 0.415}] 3.15 [expr {$nb - 0.415}]

    # precharge of X and Y: CLKT pads joined on li, to the spine
    set a2t [expr {$a2 + 0.42}]
    wl -1.7 [expr {$a2t + 0.415}] 1.075 [expr {$a2t + 0.415}]
    mc -1.7 [expr {$a2t + 0.415}]
    v1 -1.7 [expr {$a2t + 0.415}]
    v2 -1.7 [expr {$a2t + 0.415}]
    w3 -1.7 [expr {$a2t + 0.415}] 0 [expr {$a2t + 0.415}]

    # latch PMOS: P, Q, VDD, P, Q
    hstrip -0.95 $a1b 0.42 pfet_01v8_lvt {d {g 0.5 t} d {g 0.5 b} d}
    set a1bt [expr {$a1b + 0.42}]
    wl -0.4 [expr {$a1bt + 0.415}] 0.8 [expr {$a1bt + 0.415}]
    wl 0.8 $a1bt 0.8 [expr {$a1bt + 0.415}]
    mc 0.5 [expr {$a1bt + 0.415}]
    wl 0.4 [expr {$a1b - 0.415}] -0.8 [expr {$a1b - 0.415}]
    wl -0.8 $a1b -0.8 [expr {$a1b - 0.415}]
    mc -0.5 [expr {$a1b - 0.415}]
    mc 0 [expr {$a1b + 0.21}]

    # precharge of P and Q: P, CLKT, VDD, CLKT, Q
    hstrip -0.65 $a3 0.42 pfet_01v8_hvt {d {g 0.15 t} {d 0.4} {g 0.15 t} d}
    set a3t [expr {$a3 + 0.42}]
    mc -0.5 [expr {$a3 + 0.21}]
    mc 0.5 [expr {$a3 + 0.21}]
    mc 0 [expr {$a3 + 0.21}]
    wl -1.2 [expr {$a3t + 0.415}] 0.275 [expr {$a3t + 0.415}]
    mc -1.2 [expr {$a3t + 0.415}]
    v1 -1.2 [expr {$a3t + 0.415}]
    v2 -1.2 [expr {$a3t + 0.415}]
    w3 -1.2 [expr {$a3t + 0.415}] 0 [expr {$a3t + 0.415}]

    # output latch and done gate row, PMOS below: XL1, XEN, XL2
    set a1 [expr {$r1 + 0.5}]
    set d1 [expr {$r1 + 0.95}]
    set b1 [expr {$r1 + 1.4}]
    set c1 [expr {$r1 + 1.9}]
    set en1 [expr {$r1 + 2.4}]
    lcell -4.0 $r1 1 0.84 pfet_01v8 {{VDD VSS 0.3} {0.25 0.15 a} {OUTP u 0.6} {0.15 0.15 b pfet_01v8_hvt}
        {VDD u 0.4} {0.15 0.15 a} {OUTP OUTP 0.6}}
    lcell -1.05 $r1 1 0.42 pfet_01v8_hvt {{VDD DN 0.6} {0.15 0.15 a} {DN u 0.6} {0.15 0.15 a} {VDD VSS 0.3}}
    lcell 1.55 $r1 1 0.84 pfet_01v8 {{OUTN OUTN 0.6} {0.15 0.15 a} {VDD u 0.4} {0.15 0.15 b pfet_01v8_hvt}
        {OUTN u 0.6} {0.25 0.15 a} {VDD VSS 0.3}}
    # P and Q into the row
    wn -0.5 $a1 -2.225 $a1
    wn 0.5 $a1 2.225 $a1
    foreach x {-2.225 -0.375 0.375 2.225} { mc $x $a1 }
    # XL1's third input on VDD
    cr li -3.935 $r1 -3.49 [expr {$a1 + 0.085}]
    # outputs through the gap: OUTP, DN, OUTN
    wl -1.85 $r1 -1.85 $en1
    wl -3.15 $r1 -3.15 $c1
    wl -3.15 $c1 -1.85 $c1
    wl 1.85 $r1 1.85 $en1
    wl 3.15 $r1 3.15 $c1
    wl 3.15 $c1 1.85 $c1
    wl 0 $r1 0 $c1
    wl -0.75 $en1 -0.75 $c1
    wl -0.75 $c1 0 $c1
    # cross-coupling: OUTP on metal1 at d, OUTN at b
    mc -1.85 $d1
    w1 -1.85 $d1 2.775 $d1
    w1 2.775 $d1 2.775 $b1
    mc 2.775 $b1
    mc 1.85 $b1
    w1 1.85 $b1 -3.6 $b1
    mc -2.775 $b1
    export OUTP 2.775 $b1 t
    export OUTN -3.6 $b1 t
    # DN and RSTN up to the next row
    set e2 [expr {$en1 + 1.64}]
    set c2 [expr {$e2 + 0.5}]
    set b2 [expr {$e2 + 1.0}]
    set d2 [expr {$e2 + 1.45}]
    set a2 [expr {$e2 + 1.9}]
    mc -0.75 [expr {$en1 - 0.2}]
    w1 -0.75 [expr {$en1 - 0.2}] -0.75 $b2
    mc 3.575 $a1
    w1 3.575 $a1 3.575 $b2
    cr m1 3.46 [expr {$b2 - 0.17}] 3.995 [expr {$b2 + 0.17}]

    # rails: VDD under the row, VSS shared with the next row, substrate taps on the VSS columns
    set rail1 [expr {$r1 - 1.24}]
    set rail2 [expr {$en1 + 0.82}]
    wl -5.15 $rail1 4.3 $rail1
    mc -5.15 $rail1
    export VDD -5.15 $rail1 t
    wl -5.6 $rail2 7.325 $rail2
    foreach x {-5.6 5.6} {
        mc $x $rail2
        v1 $x $rail2
        ptap $x [expr {$r1 + 1.2}]
        v1 $x [expr {$r1 + 1.2}]
    }

    # clock and done latch row, PMOS above: XEI, XEL1, XEL2, XG1, XG2
    lcell -2.675 $r2 -1 0.55 pfet_01v8_hvt {{VDD VSS 0.3} {0.15 0.15 b} {EVB EVB 0.6}}
    lcell -1.125 $r2 -1 0.55 pfet_01v8_hvt {{VDD VSS 0.3} {0.15 0.15 b} {u EV 0.6} {0.15 0.15 a}
        {EV VSS 0.6}}
    lcell 1.175 $r2 -1 0.55 pfet_01v8_hvt {{VDD VSS 0.3} {0.15 0.15 a} {u DONE 0.6} {0.15 0.15 b}
        {DONE VSS 0.6}}
    lcell 3.475 $r2 -1 0.42 pfet_01v8_hvt {{VDD VSS 0.3} {0.15 0.15 b} {CLKB u 0.6} {0.15 0.15 b}
        {VDD CLKB 0.6}}
    lcell 5.775 $r2 -1 0.84 pfet_01v8 {{VDD VSS 0.3} {0.25 0.15 a} {CLKT CLKT 0.6} {0.25 0.15 a}
        {VDD VSS 0.3}}
    # outputs through the gap: EVB, EV, DONE, CLKB, CLKT
    wl -1.925 $e2 -1.925 $r2
    wl -0.375 $e2 -0.375 $c2
    wl 0.375 $r2 0.375 $c2
    wl -0.375 $c2 0.375 $c2
    wl 1.925 $e2 1.925 $c2
    wl 2.675 $r2 2.675 $c2
    wl 1.925 $c2 2.675 $c2
    wl 4.225 $r2 4.225 $c2
    wl 4.975 $e2 4.975 $c2
    wl 4.225 $c2 4.975 $c2
    wl 6.625 $e2 6.625 $r2
    # EVB from the pass gates and holds
    w2 -3.15 [expr {$a1a + 0.42 + 0.415}] -3.15 $c2
    v1 -3.15 $c2
    w1 -3.15 $c2 -1.925 $c2
    mc -1.925 $c2
    # EV on metal2 at b from the latch row to XEI, XEL2 and XEL1's output
    w2 -2.7 [expr {$nbt + 0.415}] -2.7 $b2
    w2 -2.7 $b2 2.3 $b2
    foreach x {-2.3 0.375 2.3} {
        mc $x $b2
        v1 $x $b2
    }
    # DONE at d, CLKB at a
    mc 2.675 $d2
    w1 2.675 $d2 0 $d2
    w1 0 $d2 0 $a2
    mc 0 $a2
    foreach x {1.55 4.225 6.2 7.05} { mc $x $a2 }
    w1 1.55 $a2 7.05 $a2
    # DN, RSTN and CLK pads
    mc -0.75 $b2
    mc 3.85 $b2
    export RSTN 3.85 $b2 t
    mc 4.6 $b2
    export CLK 4.6 $b2 t
    # CLKT to the spine
    mc 6.625 $c2
    v1 6.625 $c2
    v2 6.625 $c2
    w3 6.625 $c2 0 $c2
    w3 0 $clkt_y 0 $c2
    # VDD rail and its nwell tap
    set rail3 [expr {$r2 + 1.24}]
    wl -2.7 $rail3 8.0 $rail3
    ntap 8.0 $rail3
    export VDD 8.0 $rail3 t

    # nwells
    cr nwell -4.3 [expr {$a1a - 0.4}] 4.3 [expr {$r1 + 0.6}]
    cr nwell -3.1 [expr {$r2 - 0.6}] 8.5 [expr {$rail3 + 0.45}]

    if {$painting} { puts "gb_comp: core at [format %.2f $core_x] [format %.2f $core_y]" }
    return [expr {$y + $core_top + 0.55}]
}

# ---- draw the rows -----------------------------------------------------------------------------
# Each row is laid twice: once with painting off, for its terminals and height, and once at its
# place. A terminal is {net x y channel}; its stub rises from y to the net's track.

set painting 0
proc r {layer x1 y1 x2 y2} {
    global painting
    if {!$painting} return
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc draw_row {index y} {
    global rows widths centre ds gap gap_vt terminals
    if {[lindex $rows $index] eq "core"} { return [draw_core $index $y] }
    if {[lindex $rows $index] eq "spacer"} { return $y }
    lassign [lindex $rows $index] kind body elements
    set width [lindex $widths $index]
    set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    set tapdiff [expr {$kind eq "nmos" ? "psubdiff" : "nsubdiff"}]
    set tapcont [expr {$kind eq "nmos" ? "psc" : "nsc"}]
    set tapnet [expr {$kind eq "nmos" ? "VSS" : $body}]

    # row height: the widest device
    set top [expr {$y + 0.5}]
    foreach e $elements {
        set info [element_info $e $kind $body]
        if {[lindex $info 0] ne "tap"} { set top [expr {max($top, $y + [lindex $info 1])}] }
    }
    set pad [expr {$top + 0.25}]

    set x [expr {$centre - $width / 2.0}]
    set x_first $x
    set last ""
    foreach e $elements {
        set info [element_info $e $kind $body]
        set model [lindex $info 0]
        set vt $model
        if {$last ne ""} {
            set x [expr {$x + ($vt ne $last && $last ne "tap" && $vt ne "tap" ? $gap_vt : $gap)}]
        }
        set last $vt

        if {$model eq "tap"} {
            r $tapdiff $x $y [expr {$x + 0.5}] [expr {$y + 0.5}]
            set xc [expr {$x + 0.25}]
            r li [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] [expr {$y + 0.5}]
            r $tapcont [expr {$xc - 0.085}] [expr {$y + 0.165}] [expr {$xc + 0.085}] [expr {$y + 0.335}]
            r m1 [expr {$xc - 0.13}] [expr {$y + 0.105}] [expr {$xc + 0.13}] [expr {$y + 0.5}]
            r mcon [expr {$xc - 0.085}] [expr {$y + 0.165}] [expr {$xc + 0.085}] [expr {$y + 0.335}]
            lappend terminals [list $tapnet $xc [expr {$y + 0.105}] $index]
            set x [expr {$x + 0.5}]
            continue
        }

        lassign $info model w l nets flip
        lassign $nets drain gate source bulk
        if {$kind eq "pmos" && $bulk ne $body} { error "[lindex $e 0]: body $bulk in a $body well" }
        if {$kind eq "nmos" && $bulk ne "VSS"} { error "[lindex $e 0]: body $bulk" }
        set x1 [expr {$x + $ds}]
        set x2 [expr {$x1 + $l}]
        set yt [expr {$y + $w}]

        # diffusion, gate and its contact above the row
        r $diff $x $y $x1 $yt
        r $diff $x2 $y [expr {$x2 + $ds}] $yt
        r [gate_layer $model] $x1 $y $x2 $yt
        r poly $x1 [expr {$y - 0.13}] $x2 $y
        r poly $x1 $yt $x2 $pad
        set xg [expr {($x1 + $x2) / 2.0}]
        r poly [expr {$xg - 0.165}] $pad [expr {$xg + 0.165}] [expr {$pad + 0.33}]
        r li [expr {$xg - 0.085}] [expr {$pad - 0.02}] [expr {$xg + 0.085}] [expr {$pad + 0.35}]
        r pc [expr {$xg - 0.085}] [expr {$pad + 0.08}] [expr {$xg + 0.085}] [expr {$pad + 0.25}]
        r m1 [expr {$xg - 0.13}] [expr {$pad + 0.02}] [expr {$xg + 0.13}] [expr {$pad + 0.33}]
        r mcon [expr {$xg - 0.085}] [expr {$pad + 0.08}] [expr {$xg + 0.085}] [expr {$pad + 0.25}]
        lappend terminals [list $gate $xg [expr {$pad + 0.02}] $index]

        # source and drain contacts at the outer edges, clear of the gate's stub
        set left [expr {$flip ? $drain : $source}]
        set right [expr {$flip ? $source : $drain}]
        foreach net [list $left $right] xc [list [expr {$x + 0.145}] [expr {$x2 + $ds - 0.145}]] {
            r li [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] $yt
            r $cont [expr {$xc - 0.085}] [expr {$y + 0.08}] [expr {$xc + 0.085}] [expr {$yt - 0.08}]
            r m1 [expr {$xc - 0.13}] [expr {$yt - 0.29}] [expr {$xc + 0.13}] $yt
            r mcon [expr {$xc - 0.085}] [expr {$yt - 0.23}] [expr {$xc + 0.085}] [expr {$yt - 0.06}]
            lappend terminals [list $net $xc [expr {$yt - 0.29}] $index]
        }
        set x [expr {$x2 + $ds}]
    }

    if {$kind eq "pmos"} {
        r nwell [expr {$x_first - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$top + 0.3}]
    }
    # the channel starts here
    return [expr {$pad + 0.55}]
}

# measure the rows
set core_row [lsearch -exact $rows core]
set terminals {}
set bases {}
for {set i 0} {$i < [llength $rows]} {incr i} { lappend bases [draw_row $i 0.0] }
set channels [llength $rows]

# ---- columns and tracks ------------------------------------------------------------------------

# where each net has terminals: net -> channel -> list of x
set reach [dict create]
foreach t $terminals {
    lassign $t net x y c
    dict lappend reach $net $c $x
}
foreach net [dict keys $reach] {
    set merged [dict create]
    foreach {c x} [dict get $reach $net] { dict lappend merged $c $x }
    dict set reach $net $merged
}

# MIM units above the block: VSS rises into their bottom plates, INN beside them to the top plates
set mim_x 2.0
set mim_size {31.86 25.4}
set reserved [dict create INN -1.5 VSS [expr {$mim_x + 16.0}]]

# one metal3 column for every net in more than one channel, nearest the mean of its terminals
set slots {}
for {set x -3.0} {$x < $block_width + 3.0} {set x [expr {$x + $column_pitch}]} { lappend slots $x }
set taken [dict create]
set column [dict create]
set span [dict create]
set order {}
dict for {net channels_of} $reach {
    set cs [dict keys $channels_of]
    set lo [tcl::mathfunc::min {*}$cs]
    set hi [tcl::mathfunc::max {*}$cs]
    if {[dict exists $reserved $net]} { set hi $channels }
    if {$lo == $hi} continue
    dict set span $net [list $lo $hi]
    set xs {}
    dict for {c list} $channels_of { set xs [concat $xs $list] }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    lappend order [list $net [expr {$hi - $lo}] $mean]
}
foreach net [dict keys $reserved] {
    dict set column $net [dict get $reserved $net]
    dict lappend taken [dict get $reserved $net] [dict get $span $net]
}
foreach entry [lsort -real -decreasing -index 1 $order] {
    lassign $entry net length mean
    if {[dict exists $column $net]} continue
    lassign [dict get $span $net] lo hi
    set best ""
    foreach x $slots {
        if {abs($x - [dict get $reserved INN]) < 1.0 || abs($x - [dict get $reserved VSS]) < 1.0} continue
        # keep clear of the core's metal3 (CLKT) where the column passes over it
        if {$lo < $core_row && $hi >= $core_row && abs($x - $centre) < 7.3} continue
        set free 1
        if {[dict exists $taken $x]} {
            foreach other [dict get $taken $x] {
                lassign $other a b
                if {$a <= $hi && $lo <= $b} { set free 0; break }
            }
        }
        if {$free && ($best eq "" || abs($x - $mean) < abs($best - $mean))} { set best $x }
    }
    if {$best eq ""} { error "no column for $net" }
    dict set column $net $best
    dict lappend taken $best [list $lo $hi]
}

# tracks: left-edge packing of each channel's net intervals
set tracks [dict create]
set heights {}
for {set c 0} {$c < $channels} {incr c} {
    set intervals {}
    dict for {net channels_of} $reach {
        if {![dict exists $channels_of $c]} continue
        set xs [dict get $channels_of $c]
        if {[dict exists $column $net]} { lappend xs [dict get $column $net] }
        lappend intervals [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set tracks $c $net [list $k $a $b]
    }
    lappend heights [expr {[llength $ends] * $pitch + 0.3}]
}

# row places
set row_y {}
set y 0.0
for {set i 0} {$i < $channels} {incr i} {
    lappend row_y $y
    set gap_rows [expr {[lindex $rows $i 0] eq "pmos" || [lindex $rows [expr {$i + 1}] 0] eq "pmos" ? 1.5 : 1.0}]
    set y [expr {$y + [lindex $bases $i] + [lindex $heights $i] + $gap_rows}]
}
set block_top $y

# ---- paint ---------------------------------------------------------------------------------------

cellname rename (UNNAMED) gb_comp
set painting 1
set terminals {}
set channel_y {}
for {set i 0} {$i < $channels} {incr i} {
    lappend channel_y [draw_row $i [lindex $row_y $i]]
}

proc track_y {c net} {
    global tracks channel_y pitch
    return [expr {[lindex $channel_y $c] + [lindex [dict get $tracks $c $net] 0] * $pitch}]
}

# metal2 tracks
dict for {c nets} $tracks {
    dict for {net t} $nets {
        lassign $t k a b
        set ty [track_y $c $net]
        r m2 $a $ty $b [expr {$ty + $track}]
    }
}

# stubs up to their tracks
foreach t $terminals {
    lassign $t net x y c
    set ty [track_y $c $net]
    if {$y > $ty} {
        # from the core's bottom edge down to a track
        r m1 [expr {$x - 0.13}] [expr {$ty - 0.04}] [expr {$x + 0.13}] $y
    } else {
        r m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.31}]
    }
    r via1 [expr {$x - 0.13}] [expr {$ty + 0.01}] [expr {$x + 0.13}] [expr {$ty + 0.27}]
}

# columns
set column_top [dict create]
dict for {net x} $column {
    set ys {}
    dict for {c list} [dict get $reach $net] {
        set ty [track_y $c $net]
        lappend ys $ty
        r via2 [expr {$x - 0.14}] $ty [expr {$x + 0.14}] [expr {$ty + $track}]
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + $track + 0.1}]
    dict set column_top $net $hi
    r m3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
}

# ---- MIM units on INN ----------------------------------------------------------------------------

set mim_names {}
dict for {name device} $devices {
    if {[string match cap_mim* [lindex $device 0]]} { lappend mim_names $name }
}
set y [expr {$block_top + 2.0}]
set inn_x [dict get $column INN]
set vss_x [dict get $column VSS]
foreach name $mim_names {
    lassign [dict get $devices $name] model nets w l
    if {[lindex $nets 0] ne "INN" || [lindex $nets 1] ne "VSS"} { error "$name: expected INN over VSS" }
    box 0 0 0 0
    set before [cellname list children gb_comp]
    magic::gencell sky130::sky130_fd_pr__${model} $name w $w l $l
    # the generator centres the unit on the origin
    set cx [expr {$mim_x + [lindex $mim_size 0] / 2.0}]
    set cy [expr {$y + [lindex $mim_size 1] / 2.0}]
    select cell $name
    move to [grid [expr {$cx - [lindex $mim_size 0] / 2.0}]]um [grid $y]um
    # INN from its column to the top plate in metal4
    r m3 [expr {$inn_x - 0.3}] [expr {$cy - 0.3}] [expr {$inn_x + 0.3}] [expr {$cy + 0.3}]
    r m4 [expr {$inn_x - 0.3}] [expr {$cy - 0.5}] [expr {$cx - 13.0}] [expr {$cy + 0.5}]
    r via3 [expr {$inn_x - 0.16}] [expr {$cy - 0.16}] [expr {$inn_x + 0.16}] [expr {$cy + 0.16}]
    set inn_top $cy
    set y [expr {$y + [lindex $mim_size 1] + 2.0}]
}
# the two supply columns run up to the units
r m3 [expr {$inn_x - 0.2}] [dict get $column_top INN] [expr {$inn_x + 0.2}] [expr {$inn_top + 0.3}]
r m3 [expr {$vss_x - 0.2}] [dict get $column_top VSS] [expr {$vss_x + 0.2}] [expr {$inn_top + 0.3}]

# ---- labels --------------------------------------------------------------------------------------

# every net of gb_comp's own level on its first track; the ports in the subcircuit's order
set index 0
foreach net [lsort [dict keys $reach]] {
    if {[string first / $net] >= 0} continue
    set c [tcl::mathfunc::min {*}[dict keys [dict get $reach $net]]]
    lassign [dict get $tracks $c $net] k a b
    set ty [track_y $c $net]
    box [grid [expr {$a + 0.05}]]um [grid $ty]um [grid [expr {$a + 0.3}]]um [grid [expr {$ty + $track}]]um
    label $net c m2
}
foreach port $ports {
    incr index
    set c [tcl::mathfunc::min {*}[dict keys [dict get $reach $port]]]
    lassign [dict get $tracks $c $port] k a b
    set ty [track_y $c $port]
    box [grid [expr {$a + 0.05}]]um [grid $ty]um [grid [expr {$a + 0.3}]]um [grid [expr {$ty + $track}]]um
    port $port make $index
}

# ---- check and write ------------------------------------------------------------------------------

select top cell
puts "gb_comp: [format %.1f $block_width] x [format %.1f $y] um, [llength $terminals] terminals, [dict size $column] columns"
drc catchup
set errors [drc listall count total]
puts "gb_comp: Magic DRC [drc list count total]"
writeall force
gds write gb_comp
puts "gb_comp: wrote [file join $out gb_comp.gds] and gb_comp.mag"
quit -noprompt
