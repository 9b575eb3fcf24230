# Rows of kit MOS generators, wired through Metal3 tracks in channels between the rows
#
# Every source and drain strip drops a Metal2 stub up into the channel above its row, and every
# gate and body contact drops one down into the channel below, so stubs from two rows never meet.
# A net with tracks in more than one channel climbs a Metal4 spine on the right.

set gap 2.5
set channel_margin 1.0
set track_pitch 0.8
set track_width 0.4
set stub_width 0.3
set spine_pitch 1.2
set spine_width 0.6

proc pmos {name w l nf pins} {
    return [list $name sg13_hv_pmos [list w $w l $l nf $nf] $pins]
}
proc nmos {name w l nf pins} {
    return [list $name sg13_hv_nmos [list w $w l $l nf $nf] $pins]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# one cut, centred; the generator's Metal1 is only 0.16 um wide on gate bars and rings, so
# Metal1 gets its own pad with the endcap along the bar
proc via1_at {x y along} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    }
}

proc port_at {gname pname} {
    load $gname
    findlabel $pname
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Pins of one generated device in its own coordinates: every strip (the generator labels only
# the first two), one gate contact on the lower gate bar and one body contact on the lower ring.
proc device_pins {gname nf} {
    load $gname
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        set first [port_at $gname D]
        set second [port_at $gname S]
    } else {
        set first [port_at $gname D0]
        set second [port_at $gname S1]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set ymid [lindex $first 1]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins [list [expr {$k % 2 ? "S" : "D"}] [expr {[lindex $first 0] + $k * $pitch}] $ymid up]
    }
    set gate [port_at $gname G]
    lappend pins [list G [lindex $gate 0] [expr {2 * $ymid - [lindex $gate 1]}] down]
    set body [port_at $gname B]
    lappend pins [list B [expr {[lindex $first 0] - 0.5}] [lindex $body 1] down]
    return [list $bbox $pins]
}

# draw rows (bottom first) into cell $top, label $ports on metal, and return the cell's box
proc draw_rows {top rows ports} {
    global gap channel_margin track_pitch track_width stub_width spine_pitch spine_width
    set mos_common {guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 full_metal 1}

    # generate every device once
    set devices {}
    foreach row $rows {
        foreach device $row {
            lassign $device name type params netmap
            set gname [magic::gencell_makecell sg13g2::$type {*}[dict merge $mos_common $params]]
            dict set devices $name [list $gname {*}[device_pins $gname [dict get $params nf]]]
        }
    }

    # channel 2k lies below row k (gates and bodies), channel 2k+1 above it (sources and drains)
    set channel_nets {}
    set row_heights {}
    foreach row $rows {
        set height 0.0
        foreach device $row {
            lassign [dict get $devices [lindex $device 0]] gname bbox pins
            set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        }
        lappend row_heights $height
    }
    set row_index 0
    set placed {}
    foreach row $rows {
        set x 0.0
        foreach device $row {
            lassign $device name type params netmap
            lassign [dict get $devices $name] gname bbox pins
            set cx [expr {$x - [lindex $bbox 0]}]
            foreach pin $pins {
                lassign $pin key px py dir
                set net [dict get $netmap $key]
                set channel [expr {2 * $row_index + ($dir eq "up" ? 1 : 0)}]
                if {![dict exists $channel_nets $channel] || [lsearch -exact [dict get $channel_nets $channel] $net] < 0} {
                    dict lappend channel_nets $channel $net
                }
                lappend placed [list pin $net [expr {$cx + $px}] $py $row_index $channel]
            }
            lappend placed [list cell $name $gname $cx $row_index]
            set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
        }
        incr row_index
    }

    # vertical positions: channel, row, channel for each row
    set y 0.0
    set channel_y {}
    set row_y {}
    for {set k 0} {$k < [llength $rows]} {incr k} {
        foreach channel [list [expr {2 * $k}]] {
            set count [expr {[dict exists $channel_nets $channel] ? [llength [dict get $channel_nets $channel]] : 0}]
            dict set channel_y $channel [expr {$y + $channel_margin}]
            set y [expr {$y + 2 * $channel_margin + $count * $track_pitch}]
        }
        lappend row_y [expr {$y + [lindex $row_heights $k] / 2.0}]
        set y [expr {$y + [lindex $row_heights $k]}]
        set channel [expr {2 * $k + 1}]
        set count [expr {[dict exists $channel_nets $channel] ? [llength [dict get $channel_nets $channel]] : 0}]
        dict set channel_y $channel [expr {$y + $channel_margin}]
        set y [expr {$y + 2 * $channel_margin + $count * $track_pitch}]
    }

    # place the devices, centred on their row
    load $top
    foreach item $placed {
        if {[lindex $item 0] ne "cell"} continue
        lassign $item kind name gname cx row_index
        getcell $gname child 0 0 parent $cx [lindex $row_y $row_index]
        identify $name
    }

    # Stubs from the pins to their tracks. On short devices the strip and gate vias come close,
    # so each stub ends just past its lower via, the 0.3 um width giving the endcap.
    set span {}
    set half [expr {$stub_width / 2.0}]
    foreach item $placed {
        if {[lindex $item 0] ne "pin"} continue
        lassign $item kind net px py row_index channel
        set py [expr {$py + [lindex $row_y $row_index]}]
        set ty [track_y $channel_nets $channel_y $channel $net]
        dict lappend span "$channel $net" $px
        via1_at $px $py [expr {$channel % 2 ? "y" : "x"}]
        if {$ty > $py} {
            rect metal2 [expr {$px - $half}] [expr {$py - 0.1}] [expr {$px + $half}] [expr {$ty + 0.15}]
        } else {
            rect metal2 [expr {$px - $half}] [expr {$ty - 0.15}] [expr {$px + $half}] [expr {$py + 0.1}]
        }
        rect via2 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
    }

    # spines for nets in more than one channel
    set net_channels {}
    dict for {key xs} $span {
        lassign $key channel net
        dict lappend net_channels $net $channel
    }
    select top cell
    set right [lindex [box values] 2]
    set spines {}
    set index 0
    dict for {net channels} $net_channels {
        if {[llength $channels] > 1} {
            dict set spines $net [expr {$right + 1.5 + $index * $spine_pitch}]
            incr index
        }
    }

    # tracks, then spines
    set hw [expr {$track_width / 2.0}]
    dict for {key xs} $span {
        lassign $key channel net
        set ty [track_y $channel_nets $channel_y $channel $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set x2 [expr {$sx + 0.3}]
            rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
        }
        rect metal3 $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]
    }
    dict for {net sx} $spines {
        set ys {}
        foreach channel [dict get $net_channels $net] {
            lappend ys [track_y $channel_nets $channel_y $channel $net]
        }
        rect metal4 [expr {$sx - $spine_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$sx + $spine_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }

    # ports on the spine or on the leftmost end of the track
    set index 1
    foreach net $ports {
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set ty [track_y $channel_nets $channel_y [lindex [dict get $net_channels $net] 0] $net]
            box values [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$ty + 0.2}]
            label $net FreeSans 0.3 0 0 0 c metal4
        } else {
            set channel [lindex [dict get $net_channels $net] 0]
            set ty [track_y $channel_nets $channel_y $channel $net]
            set x [expr {[tcl::mathfunc::min {*}[dict get $span "$channel $net"]]}]
            box values [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] [expr {$ty + 0.15}]
            label $net FreeSans 0.3 0 0 0 c metal3
        }
        port make $index
        incr index
    }
    select top cell
    return [box values]
}

proc track_y {channel_nets channel_y channel net} {
    global track_pitch
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    return [expr {[dict get $channel_y $channel] + $index * $track_pitch + $track_pitch / 2.0}]
}
