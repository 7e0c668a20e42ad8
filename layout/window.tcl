# window block layout

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
cellname create scratch
load scratch
snap internal

# metal pitch and widths
set track 0.60
set wire 0.30
set stubwidth 0.20

# ---------------------------------------------------------------- drawing

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# draw a wire of the given width centred on a horizontal or vertical segment
proc hwire {layer y x1 x2 {width 0.30}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {width 0.30}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# place a via with pads of w by h on both metals
proc via {kind x y {w 0.32} {h 0.32}} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal $metals($kind) {
        rect $metal [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    }
    rect $kind [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# stack vias from one metal level to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# label a port on metal in the current cell
proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $layer
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- devices

# Place a kit device from its generator with its origin at (x, y).
# The generator puts the lower left corner of the cell's box at the
# cursor box, so the origin is found from the child's own box.
array set childbox {}
proc place {inst x y args} {
    global childbox
    box 0 0 0 0
    magic::gencell {*}$args
    set child [instance list celldef $inst]
    if {![info exists childbox($child)]} {
        global current
        load $child
        select top cell
        set childbox($child) [box values]
        load $current
    }
    lassign $childbox($child) cx1 cy1
    select cell $inst
    move to [expr {$x + $cx1}] [expr {$y + $cy1}]
    select clear
}

# MOS terminals relative to the generator's origin (guard 0, gate contacts
# at the bottom, joined on metal1 where there are several fingers): contact
# i of nf+1 at x_c, gate i between, diffusion centred 0.095 um above the
# origin. w is the total width, as in the schematic.
proc mos {inst model x y w l nf} {
    set finger [expr {$w/double($nf)}]
    place $inst $x $y sg13g2::$model $inst w $finger l $l nf $nf m 1 guard 0 botc 1 topc 0 \
        conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set bottom [expr {$y + 0.095 - $finger/2.0}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [expr {$x - $nf*$pitch/2.0 + $i*$pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x - $nf*$pitch/2.0 + ($i + 0.5)*$pitch}]
    }
    return [dict create contacts $contacts gates $gates \
        top [expr {$bottom + $finger - 0.22}] bottom [expr {$bottom + 0.22}] \
        gate_y [expr {$bottom - 0.22}] width [expr {$nf*$pitch + 0.30}]]
}

# stubs up from a source or drain contact and down from a gate contact
proc up {channel net device index} {
    set x [lindex [dict get $device contacts] $index]
    set y [dict get $device top]
    via via1 $x $y 0.21 0.30
    drop $channel $net $x $y
}
proc down {channel net device {index 0}} {
    set x [lindex [dict get $device gates] $index]
    set y [dict get $device gate_y]
    via via1 $x $y 0.44 0.21
    drop $channel $net $x $y
}

# rppd unit, vertical, terminals at both ends on metal2
proc rppd {inst x y w l} {
    place $inst $x $y sg13g2::rppd $inst w $w l $l b 0 bar 0 guard 0 m 1
    set end [expr {$l/2.0 + 0.24}]
    return [list [expr {$y + $end}] [expr {$y - $end}]]
}

# substrate tie strip on metal1, horizontal
proc ptap_strip {x1 x2 y} {
    rect ptap [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect ptapc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

# well tie strip on metal1, horizontal, inside an nwell drawn by the caller
proc ntap_strip {x1 x2 y} {
    rect ntap [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect ntapc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- routing
# Terminals reach horizontal metal3 tracks through metal2 stubs. Each net
# has one track in each channel that it uses, and a track is drawn from
# its leftmost to its rightmost stub once the cell is placed.

array set tracky {}
array set trackspan {}

proc channel {name base nets {step 0.60}} {
    global tracky
    set i 0
    foreach net $nets {
        set tracky($name,$net) [expr {$base + $i*$step}]
        incr i
    }
}

proc extend {key x} {
    global trackspan
    if {[info exists trackspan($key)]} {
        lassign $trackspan($key) x1 x2
        set trackspan($key) [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
    } else {
        set trackspan($key) [list $x $x]
    }
}

# stub on metal2 from a terminal at (x, y) to the net's track, with a via
set stubs {}
proc clash {net x y1 y2} {
    global stubs
    set low [expr {min($y1,$y2)}]
    set high [expr {max($y1,$y2)}]
    foreach stub $stubs {
        lassign $stub other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.42 && $low < $ohigh + 0.36 && $high > $olow - 0.36} {
            error "stub of $net at $x clashes with $other at $ox"
        }
    }
    lappend stubs [list $net $x $low $high]
}

proc drop {channel net x y} {
    global tracky stubwidth
    set ty $tracky($channel,$net)
    clash $net $x $y $ty
    vwire metal2 $x $y $ty $stubwidth
    via via2 $x $ty 0.21 0.30
    extend $channel,$net $x
}

# join the tracks of a net in two channels with a metal4 spine at x
proc spine {net x channels} {
    global tracky
    set ys {}
    foreach channel $channels {
        set ty $tracky($channel,$net)
        via via3 $x $ty
        extend $channel,$net $x
        lappend ys $ty
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# bring a net's track to x and mark that point as a port of the cell
array set portxy {}
proc port_on_track {channel net x} {
    global tracky portxy current
    extend $channel,$net $x
    pin $net metal3 $x $tracky($channel,$net)
    set portxy($current,$net) [list $x $tracky($channel,$net)]
}

# give the tracks of a differential pair the same span, so both carry
# the same wire and coupling
proc match {channel a b} {
    global trackspan
    lassign $trackspan($channel,$a) a1 a2
    lassign $trackspan($channel,$b) b1 b2
    set span [list [expr {min($a1,$b1)}] [expr {max($a2,$b2)}]]
    set trackspan($channel,$a) $span
    set trackspan($channel,$b) $span
}

# lengthen a track to the left by dx, to even out the capacitance of a
# differential pair where the rest of the wiring cannot be mirrored
proc trim {channel net dx} {
    global trackspan
    lassign $trackspan($channel,$net) x1 x2
    set trackspan($channel,$net) [list [expr {$x1 - $dx}] $x2]
}

proc draw_tracks {} {
    global tracky trackspan wire
    foreach key [array names trackspan] {
        lassign $trackspan($key) x1 x2
        hwire metal3 $tracky($key) $x1 $x2 $wire
    }
    array unset trackspan
    array unset tracky
}

proc new_cell {name} {
    global current stubs
    set current $name
    set stubs {}
    cellname create $name
    load $name
    box 0 0 0 0
}

# ---------------------------------------------------------------- rows
# A row places MOS devices left to right with their gate contacts at one
# height. Each device is {name model w l nf drain gate source}.

proc row {model gatey x devices {avoid {}}} {
    set placed {}
    foreach device $devices {
        lassign $device name w l nf drain gate source
        set finger [expr {$w/double($nf)}]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf*$pitch/2.0 + 0.45}]
        set x [expr {$x + $half}]

        # keep gate stubs clear of the contact stubs of the row below
        while {1} {
            set clear 1
            for {set i 0} {$i < $nf} {incr i} {
                set gx [expr {$x - $nf*$pitch/2.0 + ($i + 0.5)*$pitch}]
                foreach other $avoid {
                    if {abs($gx - $other) < 0.45} {set clear 0}
                }
            }
            if {$clear} break
            set x [expr {$x + 0.05}]
        }

        set origin [expr {$gatey + 0.22 - 0.095 + $finger/2.0}]
        set info [mos $name $model $x $origin $w $l $nf]
        dict set info nets [list $drain $gate $source]
        lappend placed $info
        set x [expr {$x + $half + 0.5}]
    }
    return [list $placed $x]
}

# contact positions of a placed row
proc contacts_of {placed} {
    set all {}
    foreach info $placed {lappend all {*}[dict get $info contacts]}
    return $all
}

# wire every terminal of a placed row to its channels
proc wire_row {placed sdchannel gatechannel} {
    foreach info $placed {
        lassign [dict get $info nets] drain gate source
        set i 0
        foreach x [dict get $info contacts] {
            up $sdchannel [expr {$i % 2 ? $source : $drain}] $info $i
            incr i
        }
        down $gatechannel $gate $info
    }
}

# ---------------------------------------------------------------- ladder
# 200 rppd units in one row with two dummies at each end. The 32 units
# from VREF to T840, which hold every tap, sit at the centre of the row,
# and the other 168 units are split evenly on both sides, so a linear
# gradient along the row leaves the tap ratios unchanged.

# stub from a terminal through metal4, which crosses metal2 pads and
# metal3 tracks on its way
proc drop4 {channel net x y} {
    global tracky
    set ty $tracky($channel,$net)
    via via2 $x $y 0.30 0.30
    via via3 $x $y
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    vwire metal4 $x $y $ty
    via via3 $x $ty
    extend $channel,$net $x
}

proc draw_ladder {} {
    new_cell ladder
    set pitch 2.40
    set units 200
    set dummies 2
    set held 32
    set centre [expr {$dummies + ($units - $held)/2}]
    set order {}
    for {set p $centre} {$p < $centre + $held} {incr p} {lappend order $p}
    for {set p [expr {$centre + $held}]} {$p < $dummies + $units} {incr p} {lappend order $p}
    for {set p [expr {$centre - 1}]} {$p >= $dummies} {incr p -1} {lappend order $p}

    # taps by the count of units from VREF
    array set taps {16 T920 18 T910 19 T905 21 T895 22 T890 24 T880 32 T840}

    # place the units
    set positions [expr {$units + 2*$dummies}]
    for {set p 0} {$p < $positions} {incr p} {
        lassign [rppd r$p [expr {$p*$pitch}] 0 2 3.6] ytop ybot
    }
    set side(top) $ytop
    set side(bottom) $ybot
    set chan(top) above
    set chan(bottom) below
    set right [expr {($positions - 1)*$pitch}]

    # switch left of the row, diffusion ending 0.5 um under the row's top
    set sw [mos msw sg13_lv_pmos -8.0 [expr {$ytop - 3.095}] 80 0.13 16]
    set gatey [dict get $sw gate_y]
    set welltie [expr {$ytop + 0.1}]
    rect nwell -13.3 [expr {$gatey - 0.3}] -2.9 [expr {$welltie + 0.5}]
    ntap_strip -12.9 -3.4 $welltie

    # channels above and below the row
    channel above [expr {$ytop + 1.2}] {RETURN TOP VREF T920 T910 T905 T895 T890 T880 T840 VDD VSS}
    channel below [expr {$gatey - 1.2}] {VSS PD} -0.6

    # string the units in electrical order
    set in top
    set previous -1
    set count 0
    foreach p $order {
        set x [expr {$p*$pitch}]
        if {$previous < 0} {
            drop above TOP $x $side(top)
        } elseif {abs($p - $previous) == 1} {
            set in $out
            hwire metal2 $side($in) [expr {$previous*$pitch}] $x
        } else {
            # back from the right end to the left group on a track
            set in $out
            drop $chan($out) RETURN [expr {$previous*$pitch}] $side($out)
            drop $chan($in) RETURN $x $side($in)
        }
        set out [expr {$in eq "top" ? "bottom" : "top"}]
        incr count
        if {[info exists taps($count)]} {
            drop4 above $taps($count) [expr {$x + $pitch/2.0}] $side($out)
        }
        set previous $p
    }
    drop $chan($out) VSS $x $side($out)

    # dummies to VSS
    foreach p [list 0 1 [expr {$positions - 2}] [expr {$positions - 1}]] {
        set x [expr {$p*$pitch}]
        vwire metal2 $x $side(top) $side(bottom) 0.30
        drop below VSS $x $side(bottom)
    }

    # substrate ties under the row
    set tiey [expr {$ybot - 0.9}]
    ptap_strip -1.0 [expr {$right + 1.0}] $tiey
    foreach x [list -0.6 [expr {$right + 0.6}]] {
        via via1 $x $tiey
        drop below VSS $x $tiey
    }

    # switch: drains to TOP, sources to VREF, gates from PD, well on VDD
    for {set i 0} {$i <= 16} {incr i} {
        up above [expr {$i % 2 ? "VREF" : "TOP"}] $sw $i
    }
    down below PD $sw
    via via1 -12.6 $welltie 0.21 0.30
    drop above VDD -12.6 $welltie
    spine VSS -13.6 {above below}

    # ports
    ports -15.0 {above VREF above T920 above T910 above T905 above T895 above T890 above T880 above T840 above VDD below PD below VSS}
    draw_tracks
}

# ---------------------------------------------------------------- tap_mux

# join a net's tracks with a spine and record the next free spine column
proc spines {x nets channels} {
    global tracky
    foreach net $nets {
        if {$net eq "-"} {
            set x [expr {$x + 0.6}]
            continue
        }
        set used {}
        foreach channel $channels {
            if {[info exists tracky($channel,$net)]} {lappend used $channel}
        }
        spine $net $x $used
        set x [expr {$x + 0.6}]
    }
    return $x
}

# Join each net's tracks with a spine inside the span of its own stubs,
# so that no track runs past its last terminal to reach a spine at the
# end of the row. Spines keep three metal4 pitches apart, so that the
# spines of a pair couple little into each other.
proc spines_within {nets channels} {
    global tracky trackspan
    set taken {}
    foreach net $nets {
        set used {}
        set low -1e9
        set high 1e9
        foreach channel $channels {
            if {[info exists tracky($channel,$net)]} {
                lappend used $channel
                lassign $trackspan($channel,$net) x1 x2
                set low [expr {max($low, $x1)}]
                set high [expr {min($high, $x2)}]
            }
        }
        set x [expr {round(($low + $high)*10.0)/20.0}]
        for {set step 0} {$step < 400} {incr step} {
            set try [expr {$x + (($step % 2) ? 1 : -1)*(($step + 1)/2)*0.05}]
            set free 1
            foreach other $taken {
                if {abs($try - $other) < 1.8} {set free 0}
            }
            if {$free} break
        }
        if {!$free} {error "no room for the spine of $net"}
        lappend taken $try
        spine $net $try $used
    }
}

# ports on the left end of their tracks, one column each, "-" for a
# column left empty
proc ports {x list} {
    foreach {channel net} $list {
        if {$net ne "-"} {port_on_track $channel $net $x}
        set x [expr {$x - 0.6}]
    }
}

# cap_cmim left of x, top plate through TopMetal1 to a metal3 track,
# bottom plate on metal5 to another
proc mim {inst x y size top topchannel bottom bottomchannel} {
    global tracky
    set half [expr {$size/2.0 + 0.6}]
    set capx [expr {$x + 4.0 + $half}]
    place $inst $capx $y sg13g2::cap_cmim $inst w $size l $size m 1

    set vx [expr {$x + 2.0}]
    set vy $tracky($topchannel,$top)
    extend $topchannel,$top $vx
    via via3 $vx $vy
    via via4 $vx $vy 0.62 0.62
    rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
    rect metal6 [expr {$vx - 0.82}] [expr {$vy - 0.82}] [expr {$vx + 0.82}] [expr {$vy + 0.82}]
    hwire metal6 $vy $vx [expr {$capx - $size/2.0 + 1.0}] 1.64

    set sx [expr {$x + 0.5}]
    set sy $tracky($bottomchannel,$bottom)
    extend $bottomchannel,$bottom $sx
    via via3 $sx $sy 0.32 0.46
    via via4 $sx $sy 0.32 0.46
    hwire metal5 $sy $sx [expr {$capx - $half + 0.5}] 0.60
    return [expr {$capx + $half}]
}

proc draw_tap_mux {} {
    new_cell tap_mux
    set nmos {
        {mn1 0.5 0.13 1 WIN1B WIN1 VSS} {mn0 0.5 0.13 1 WIN0B WIN0 VSS}
        {mnap 0.5 0.13 1 APPRB APPR VSS}
        {mna10 0.5 0.13 1 SEL10B WIN1B mid10} {mnb10 0.5 0.13 1 mid10 WIN0B low10}
        {mnc10 0.5 0.13 1 low10 APPRB VSS}
        {mn10 0.5 0.13 1 SEL10 SEL10B VSS}
        {mna20 0.5 0.13 1 SEL20B WIN1B mid20} {mnb20 0.5 0.13 1 mid20 WIN0 low20}
        {mnc20 0.5 0.13 1 low20 APPRB VSS}
        {mn20 0.5 0.13 1 SEL20 SEL20B VSS}
        {mna40 0.5 0.13 1 SEL40B WIN1 mid40} {mnb40 0.5 0.13 1 mid40 APPRB VSS}
        {mn40 0.5 0.13 1 SEL40 SEL40B VSS}
        {mtn10 0.5 0.13 1 VTAP SEL10 TAP10} {mtn20 0.5 0.13 1 VTAP SEL20 TAP20}
        {mtn40 0.5 0.13 1 VTAP SEL40 TAP40} {mtnap 0.5 0.13 1 VTAP APPR TAPAPPR}
    }
    set pmos {
        {mp1 1 0.13 1 WIN1B WIN1 VDD} {mp0 1 0.13 1 WIN0B WIN0 VDD}
        {mpap 1 0.13 1 APPRB APPR VDD}
        {mpa10 0.5 0.13 1 SEL10B WIN1B VDD} {mpb10 0.5 0.13 1 SEL10B WIN0B VDD}
        {mpc10 0.5 0.13 1 SEL10B APPRB VDD}
        {mp10 1 0.13 1 SEL10 SEL10B VDD}
        {mpa20 0.5 0.13 1 SEL20B WIN1B VDD} {mpb20 0.5 0.13 1 SEL20B WIN0 VDD}
        {mpc20 0.5 0.13 1 SEL20B APPRB VDD}
        {mp20 1 0.13 1 SEL20 SEL20B VDD}
        {mpa40 0.5 0.13 1 SEL40B WIN1 VDD} {mpb40 0.5 0.13 1 SEL40B APPRB VDD}
        {mp40 1 0.13 1 SEL40 SEL40B VDD}
        {mtp10 0.5 0.13 1 VTAP SEL10B TAP10} {mtp20 0.5 0.13 1 VTAP SEL20B TAP20}
        {mtp40 0.5 0.13 1 VTAP SEL40B TAP40} {mtpap 0.5 0.13 1 VTAP APPRB TAPAPPR}
    }
    set gaten 0.0
    set gatep 15.4
    channel gates [expr {$gaten - 1.2}] {WIN1 WIN0 APPR WIN1B WIN0B APPRB SEL10B SEL20B SEL40B SEL10 SEL20 SEL40} -0.6
    channel mid 1.4 {VSS WIN1B WIN0B APPRB SEL10B mid10 low10 SEL10 SEL20B mid20 low20 SEL20 SEL40B mid40 SEL40 VTAP TAP10 TAP20 TAP40 TAPAPPR WIN1 WIN0 APPR}
    channel psd [expr {$gatep + 2.8}] {VDD VTAP WIN1B WIN0B APPRB SEL10B SEL10 SEL20B SEL20 SEL40B SEL40 TAP10 TAP20 TAP40 TAPAPPR}

    lassign [row sg13_lv_nmos $gaten 0.0 $nmos] nrow nend
    lassign [row sg13_lv_pmos $gatep 0.955 $pmos] prow pend
    set end [expr {max($nend, $pend)}]
    wire_row $nrow mid gates
    wire_row $prow psd mid

    # wells and ties
    ptap_strip -0.5 $end -0.6
    via via1 -0.3 -0.6 0.21 0.30
    drop mid VSS -0.3 -0.6
    rect nwell -1.0 [expr {$gatep - 0.1}] [expr {$end + 0.5}] [expr {$gatep + 2.4}]
    ntap_strip -0.5 $end [expr {$gatep + 1.8}]
    via via1 -0.3 [expr {$gatep + 1.8}] 0.21 0.30
    drop psd VDD -0.3 [expr {$gatep + 1.8}]

    # join the channels
    set x [spines [expr {$end + 0.6}] {WIN1 WIN0 APPR WIN1B WIN0B APPRB SEL10B SEL20B SEL40B SEL10 SEL20 SEL40 VTAP TAP10 TAP20 TAP40 TAPAPPR} {gates mid psd}]

    # hold capacitor, top plate on VTAP, bottom plate on VSS
    mim c1 $x 10.0 25.8 VTAP psd VSS mid
    ports -1.5 {gates WIN1 gates WIN0 gates APPR mid TAP10 mid TAP20 mid TAP40 mid TAPAPPR psd VDD mid VSS psd VTAP}
    draw_tracks
}

# ---------------------------------------------------------------- resistors
# A long rppd is drawn as equal vertical segments in series, which LVS
# merges back into one device. The segments are strung bottom to top and
# back, so an even count leaves both ends at the bottom.

proc serpentine {prefix x y w length count pitch} {
    set segment [expr {$length/double($count)}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [rppd $prefix$i [expr {$x + $i*$pitch}] $y $w $segment] top bottom
        if {$i > 0} {
            set level [expr {$i % 2 ? $top : $bottom}]
            hwire metal2 $level [expr {$x + ($i - 1)*$pitch}] [expr {$x + $i*$pitch}]
        }
    }
    return [list $x [expr {$x + ($count - 1)*$pitch}] $bottom $top]
}

# ---------------------------------------------------------------- bias

proc draw_bias {} {
    new_cell bias
    set nmos {
        {msw 1 0.13 1 RB PDB NBIAS} {md 2 2 2 NBIAS NBIAS VSS}
        {mpd 0.5 0.13 1 NBIAS PD VSS} {mnpd 0.5 0.13 1 PDB PD VSS}
    }
    set pmos {{mppd 1 0.13 1 PDB PD VDD}}
    set gaten 0.0
    set gatep 6.4
    channel gates [expr {$gaten - 1.2}] {PDB NBIAS PD} -0.6
    channel mid 2.6 {VSS RB NBIAS PDB PD}
    channel psd 9.2 {VDD PDB VREF RB}

    lassign [row sg13_lv_nmos $gaten 0.0 $nmos] nrow nend
    lassign [row sg13_lv_pmos $gatep 0.955 $pmos] prow pend
    wire_row $nrow mid gates
    wire_row $prow psd mid

    # reference resistor, 5 x 97 um from VREF to RB
    lassign [serpentine r 0.5 25.0 0.5 485.0 20 0.9] first last bottom top
    drop psd VREF $first $bottom
    drop psd RB $last $bottom
    set end [expr {max($nend, $pend, $last + 0.5)}]

    # wells and ties
    ptap_strip -0.5 $end -0.6
    via via1 -0.3 -0.6 0.21 0.30
    drop mid VSS -0.3 -0.6
    rect nwell -1.0 [expr {$gatep - 0.1}] [expr {$pend + 0.5}] 8.8
    ntap_strip -0.5 [expr {$pend}] 8.2
    via via1 -0.3 8.2 0.21 0.30
    drop psd VDD -0.3 8.2
    ptap_strip 0.0 $last [expr {$bottom - 0.9}]

    spines [expr {$end + 0.6}] {PDB NBIAS PD RB} {gates mid psd}
    ports -1.5 {psd VREF psd VDD mid VSS gates PD mid NBIAS}
    draw_tracks
}

# ---------------------------------------------------------------- preamp
# The input pair is drawn common-centroid, ABBA with a dummy at each end,
# each half of a device as one finger. Empty slots in the channels keep
# the differential tracks apart from every other net.

proc draw_preamp {} {
    new_cell preamp
    set nmos {
        {dl 8 2 1 VSS VSS VSS}
        {m1a 8 2 1 OUTN INP TAIL} {m2a 8 2 1 OUTP INN TAIL}
        {m2b 8 2 1 OUTP INN TAIL} {m1b 8 2 1 OUTN INP TAIL}
        {dr 8 2 1 VSS VSS VSS}
        {mt 5 2 5 TAIL NBIAS VSS}
    }
    set gaten 0.0
    channel gates [expr {$gaten - 1.2}] {- INP - INN - NBIAS VSS} -0.6
    channel sd 9.0 {VSS - OUTN TAIL OUTP - VDD}
    lassign [row sg13_lv_nmos $gaten 0.0 $nmos] nrow nend
    wire_row $nrow sd gates

    # loads, 2 x 97 um from VDD to each output
    set x [expr {$nend + 1.0}]
    lassign [serpentine ra $x 27.0 0.5 194.0 8 0.9] a0 a1 bottom top
    lassign [serpentine rb [expr {$x + 7.8}] 27.0 0.5 194.0 8 0.9] b0 b1 bottom top
    drop sd VDD $a0 $bottom
    drop sd OUTN $a1 $bottom
    drop sd VDD $b0 $bottom
    drop sd OUTP $b1 $bottom
    set end [expr {max($nend, $b1 + 0.5)}]

    ptap_strip -0.5 $end -0.6
    via via1 -0.3 -0.6 0.21 0.30
    drop gates VSS -0.3 -0.6
    ptap_strip $a0 $b1 [expr {$bottom - 0.9}]

    spines [expr {$end + 0.6}] {VSS} {gates sd}
    ports -1.5 {gates INP gates INN gates NBIAS sd VDD - - - - sd OUTP sd VSS sd OUTN}
    match gates INP INN
    match sd OUTP OUTN
    draw_tracks
}

# ---------------------------------------------------------------- strongarm
# The input pair is drawn common-centroid like the preamp's. The latch
# pair, the inverters and the SR latch follow in mirrored pairs, and every
# differential pair of nets gets tracks of the same span between empty
# slots, because a few fF of difference on X1 and X2 shift the edge by
# millivolts.

proc draw_strongarm {} {
    new_cell strongarm
    set nmos {
        {dl 1.5 0.5 1 VSS VSS VSS}
        {m1a 1.5 0.5 1 X1 INP TAIL} {m2a 1.5 0.5 1 X2 INN TAIL}
        {m2b 1.5 0.5 1 X2 INN TAIL} {m1b 1.5 0.5 1 X1 INP TAIL}
        {dr 1.5 0.5 1 VSS VSS VSS}
        {mt 2 0.13 1 TAIL CLK VSS}
        {m3 6 0.13 2 ON OP X1} {m4 6 0.13 2 OP ON X2}
        {mnis 2 0.13 1 S ON VSS} {mnir 2 0.13 1 R OP VSS}
        {mnas 0.5 0.13 1 QB S VSS} {mnbs 0.5 0.13 1 QB QI VSS}
        {mnbr 0.5 0.13 1 QI QB VSS} {mnar 0.5 0.13 1 QI R VSS}
        {mno 1 0.13 1 Q QB VSS}
    }
    set pmos {
        {m9 0.5 0.13 1 X1 CLK VDD} {m10 0.5 0.13 1 X2 CLK VDD}
        {m5 2 0.13 1 ON OP VDD} {m6 2 0.13 1 OP ON VDD}
        {m7 0.5 0.13 1 ON CLK VDD} {m8 0.5 0.13 1 OP CLK VDD}
        {mpis 1 0.5 1 S ON VDD} {mpir 1 0.5 1 R OP VDD}
        {mpas 1 0.13 1 midS S VDD} {mpbs 1 0.13 1 QB QI midS}
        {mpbr 1 0.13 1 QI QB midR} {mpar 1 0.13 1 midR R VDD}
        {mpo 2 0.13 1 Q QB VDD}
    }
    set gaten 0.0
    set gatep 15.6
    channel gates [expr {$gaten - 1.2}] {CLK - QB - S - ON - OP - R - QI - INP - VSS - INN} -0.6
    channel mid 2.4 {CLK - Q - QB - S - ON - X1 TAIL X2 - OP - R - QI - VSS}
    channel psd [expr {$gatep + 4.2}] {Q - midS - QB - S - ON - X1 - X2 - OP - R - QI - midR - VDD}

    lassign [row sg13_lv_nmos $gaten 0.0 $nmos] nrow nend
    lassign [row sg13_lv_pmos $gatep 0.3 $pmos [contacts_of $nrow]] prow pend
    set end [expr {max($nend, $pend)}]
    wire_row $nrow mid gates
    wire_row $prow psd mid

    ptap_strip -0.5 $end -0.6
    via via1 -0.3 -0.6 0.21 0.30
    drop mid VSS -0.3 -0.6
    rect nwell -1.0 [expr {$gatep - 0.1}] [expr {$pend + 0.5}] [expr {$gatep + 3.6}]
    ntap_strip -0.5 $pend [expr {$gatep + 3.0}]
    via via1 -0.3 [expr {$gatep + 3.0}] 0.21 0.30
    drop psd VDD -0.3 [expr {$gatep + 3.0}]

    spines_within {ON OP X1 X2 S R QB QI Q CLK VSS} {gates mid psd}
    ports -1.5 {mid CLK psd Q psd VDD - - - - gates INP mid VSS gates INN}
    match gates INP INN
    match gates ON OP
    match mid X1 X2
    match mid ON OP
    match mid S R
    match psd X1 X2
    match psd ON OP
    trim mid X1 11.0
    trim mid ON 10.0
    trim psd ON 10.0
    trim gates ON 1.0
    draw_tracks
}

# ---------------------------------------------------------------- window
# The leaf cells sit in one band above the ladder, and each of their ports
# rises on metal4, left of the cell's own wiring, to a metal5 bus above
# the band. The buses end in the block's ports on the left.

proc cellbox {name} {
    global childbox current
    if {![info exists childbox($name)]} {
        load $name
        select top cell
        set childbox($name) [box values]
        load $current
    }
    return $childbox($name)
}

proc put {inst name x y} {
    lassign [cellbox $name] x1 y1
    box [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $name
    identify $inst
    select clear
}

proc draw_window {} {
    global portxy
    set band {
        {muxlo tap_mux {VDD VDD VSS VSS WIN1 WIN1 WIN0 WIN0 APPR VSS TAP10 T895 TAP20 T890 TAP40 T880 TAPAPPR T840 VTAP VLO}}
        {prelo preamp {VDD VDD VSS VSS NBIAS NBIAS INP VLO INN VOUT OUTP PLOP OUTN PLON}}
        {cmplo strongarm {VDD VDD VSS VSS CLK CMPCLK INP PLOP INN PLON Q BELOW}}
        {bias bias {VDD VDD VSS VSS VREF VREF PD PD NBIAS NBIAS}}
        {cmphi strongarm {VDD VDD VSS VSS CLK CMPCLK INP PHIP INN PHIN Q ABOVE}}
        {prehi preamp {VDD VDD VSS VSS NBIAS NBIAS INP VOUT INN VHI OUTP PHIP OUTN PHIN}}
        {muxhi tap_mux {VDD VDD VSS VSS WIN1 WIN1 WIN0 WIN0 APPR APPR TAP10 T905 TAP20 T910 TAP40 T920 TAPAPPR T840 VTAP VHI}}
    }
    # Each preamp output bus runs between two quiet buses that span the
    # whole band, and only the block's ports run to its left edge, so the
    # two outputs of a preamp carry the same load and the clock stays away.
    set buses {CMPCLK BELOW ABOVE PD WIN1 WIN0 APPR VREF NBIAS PLOP PLON VSS PHIP PHIN VDD VOUT VLO VHI T840 T880 T890 T895 T905 T910 T920}
    set outside {VDD VSS VREF PD WIN1 WIN0 APPR VOUT}
    # The clock and the decisions switch on every cycle or carry the
    # decision, so their buses end at the comparators and their ports sit
    # at the left end of that span instead of the block's edge.
    set inside {CMPCLK BELOW ABOVE}
    new_cell window

    # place the ladder and the band
    put ladder ladder 0 0
    set drops {}
    foreach {port net} {VDD VDD VSS VSS VREF VREF PD PD T840 T840 T880 T880 T890 T890 T895 T895 T905 T905 T910 T910 T920 T920} {
        lassign $portxy(ladder,$port) px py
        lappend drops [list $net $px $py]
    }
    set bandy [expr {[lindex [cellbox ladder] 3] + 4.0}]
    set x 5.0
    set top $bandy
    foreach entry $band {
        lassign $entry inst name map
        lassign [cellbox $name] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$bandy - $y1}]
        put $inst $name $ox $oy
        foreach {port net} $map {
            lassign $portxy($name,$port) px py
            lappend drops [list $net [expr {$ox + $px}] [expr {$oy + $py}]]
        }
        set x [expr {$ox + $x2 + 4.0}]
        set top [expr {max($top, $oy + $y2)}]
    }

    # buses and the rises to them
    set left -30.0
    set i 0
    foreach net $buses {
        set busy($net) [expr {$top + 2.0 + $i*0.8}]
        set span($net) [expr {$net in $outside ? [list $left $left] : [list 1e9 -1e9]}]
        incr i
    }
    foreach drop $drops {
        lassign $drop net px py
        via via3 $px $py 0.32 0.46
        vwire metal4 $px $py $busy($net)
        via via4 $px $busy($net) 0.32 0.46
        lassign $span($net) a b
        set span($net) [list [expr {min($a,$px)}] [expr {max($b,$px)}]]
    }
    foreach {a b} {PLOP PLON PHIP PHIN} {
        set span($a) [list [expr {min([lindex $span($a) 0], [lindex $span($b) 0])}] \
            [expr {max([lindex $span($a) 1], [lindex $span($b) 1])}]]
        set span($b) $span($a)
    }
    foreach net $buses {
        lassign $span($net) a b
        hwire metal5 $busy($net) $a $b
        if {$net in $outside} {
            pin $net metal5 $left $busy($net)
        } elseif {$net in $inside} {
            pin $net metal5 $a $busy($net)
        }
    }
}

# ---------------------------------------------------------------- build

foreach cell {ladder tap_mux bias preamp strongarm window} {
    draw_$cell
    save $cell
}
gds write window
quit -noprompt
