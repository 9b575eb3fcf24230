# rv_preamp layout from the kit's device generators (OUT names the GDS to write)

set out_gds $env(OUT)
set gap 2.5
set row_gap 4.0
set track_pitch 0.8
set track_width 0.4
set stub_width 0.2
set spine_pitch 1.2
set spine_width 0.6

cellname create rv_preamp
load rv_preamp
units microns
snap internal

# Generator defaults. The guard rings stand further off than the generator's own spacing, which
# leaves too little pSD around thick-oxide gates (pSD.i, pSD.j).
set mos_common {
    guard 1 set_x_to_guard 1.2 set_y_to_guard 1.0 full_metal 1
    conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
}
set res_common {bar 0 guard 0}

proc pmos {name w l nf pins} {
    global mos_common
    return [list $name sg13_hv_pmos [dict merge $mos_common [list w $w l $l nf $nf]] $pins]
}
proc nmos {name w l nf pins} {
    global mos_common
    return [list $name sg13_hv_nmos [dict merge $mos_common [list w $w l $l nf $nf]] $pins]
}
proc rppd {name w l pins} {
    global res_common
    return [list $name rppd [dict merge $res_common [list w $w l $l]] $pins]
}
proc mim {name w l pins} {
    return [list $name cap_cmim [list w $w l $l] $pins]
}

# rows, bottom to top
set rows {}

# NMOS row
set row {}
lappend row [nmos MENN 0.5 0.45 1 {D ENB G EN S VSS B VSS}]
foreach bit {0 1 2 3 4 5} {
    lappend row [nmos MIN$bit 0.5 0.45 1 [list D TB$bit G TRIM$bit S VSS B VSS]]
}
lappend row [nmos MBN1 2 2 1 {D BX G BX S VSS B VSS}]
lappend row [nmos MBN2 2 2 1 {D BOUT G BX S VSS B VSS}]
lappend row [nmos MPDP 0.5 0.45 1 {D INP G ENB S VSS B VSS}]
lappend row [nmos MPDN 0.5 0.45 1 {D INN G ENB S VSS B VSS}]
lappend rows $row

# resistors, loads interdigitated and trim pair matched with dummies at both ends, then the
# current sources on IB
set row {}
lappend row [rppd RDL1 1 21.27 {R1 VSS R2 VSS}]
lappend row [rppd RLP1 1 21.27 {R1 OUTP R2 LP}]
lappend row [rppd RLN1 1 21.27 {R1 OUTN R2 LN}]
lappend row [rppd RLN2 1 21.27 {R1 LN R2 VSS}]
lappend row [rppd RLP2 1 21.27 {R1 LP R2 VSS}]
lappend row [rppd RDL2 1 21.27 {R1 VSS R2 VSS}]
lappend row [rppd RDT1 2 12.12 {R1 VSS R2 VSS}]
lappend row [rppd RTA 2 12.12 {R1 TRA R2 TRC}]
lappend row [rppd RTB 2 12.12 {R1 TRB R2 TRC}]
lappend row [rppd RDT2 2 12.12 {R1 VSS R2 VSS}]
lappend row [rppd RTC 1 59.73 {R1 TRC R2 VSS}]
lappend row [rppd RBP 1 3.58 {R1 INP R2 VBI}]
lappend row [rppd RBN 1 3.58 {R1 INN R2 VBI}]
lappend row [rppd RISO 1 7.43 {R1 BOUT R2 VBI}]
lappend row [rppd RVF 1 38.2 {R1 VCM R2 VCMF}]
lappend row [pmos MBD 5 2 2 {D IB G IB S VDDA B VDDA}]
lappend row [pmos MTAIL 15 2 10 {D TAIL G IB S VDDA B VDDA}]
lappend row [pmos MTTAIL 15 2 1 {D TTAIL G IB S VDDA B VDDA}]
lappend row [pmos MBT 5 2 2 {D BTAIL G IB S VDDA B VDDA}]
lappend rows $row

# input pairs: main pair ABBA with dummies, trim pair, bias buffer pair
set row {}
lappend row [pmos MDM1 10 0.5 2 {D TAIL G TAIL S TAIL B TAIL}]
lappend row [pmos M1A 10 0.5 8 {D OUTN G INP S TAIL B TAIL}]
lappend row [pmos M2A 10 0.5 8 {D OUTP G INN S TAIL B TAIL}]
lappend row [pmos M2B 10 0.5 8 {D OUTP G INN S TAIL B TAIL}]
lappend row [pmos M1B 10 0.5 8 {D OUTN G INP S TAIL B TAIL}]
lappend row [pmos MDM2 10 0.5 2 {D TAIL G TAIL S TAIL B TAIL}]
lappend row [pmos M3 8 0.5 1 {D OUTN G TRA S TTAIL B TTAIL}]
lappend row [pmos M4 8 0.5 1 {D OUTP G TRB S TTAIL B TTAIL}]
lappend row [pmos MB1 10 1 1 {D BX G VCMF S BTAIL B BTAIL}]
lappend row [pmos MB2 10 1 1 {D BOUT G BOUT S BTAIL B BTAIL}]
lappend rows $row

# offset DAC cells, symmetric in width about MU3, so the halves of the upper bits share a centroid
set row {}
lappend row [pmos MU5A 4 2 4 {D DS5 G IB S VDDA B VDDA}]
lappend row [pmos MU4A 4 2 2 {D DS4 G IB S VDDA B VDDA}]
lappend row [pmos MU2 4 2 1 {D DS2 G IB S VDDA B VDDA}]
lappend row [pmos MU1 2 2 1 {D DS1 G IB S VDDA B VDDA}]
lappend row [pmos MU3 4 2 2 {D DS3 G IB S VDDA B VDDA}]
lappend row [pmos MU0 1 2 1 {D DS0 G IB S VDDA B VDDA}]
lappend row [pmos MUF 1 2 1 {D TRB G IB S VDDA B VDDA}]
lappend row [pmos MU4B 4 2 2 {D DS4 G IB S VDDA B VDDA}]
lappend row [pmos MU5B 4 2 4 {D DS5 G IB S VDDA B VDDA}]
lappend rows $row

# bit switches
set row {}
foreach bit {0 1 2 3 4 5} {
    set w [expr {$bit == 5 ? 2 : 1}]
    lappend row [pmos MSA$bit $w 0.45 1 [list D TRA G TB$bit S DS$bit B VDDA]]
    lappend row [pmos MSB$bit $w 0.45 1 [list D TRB G TRIM$bit S DS$bit B VDDA]]
}
lappend rows $row

# trim inverters and enable
set row {}
lappend row [pmos MENP 1 0.45 1 {D ENB G EN S VDDA B VDDA}]
lappend row [pmos MBOFF 1 0.45 1 {D IB G EN S VDDA B VDDA}]
foreach bit {0 1 2 3 4 5} {
    lappend row [pmos MIP$bit 1 0.45 1 [list D TB$bit G TRIM$bit S VDDA B VDDA]]
}
lappend rows $row

# capacitors
set row {}
lappend row [mim CISO 30 30 {C1 VBI C2 VSS}]
lappend row [mim CVF 26 26 {C1 VCMF C2 VSS}]
lappend rows $row

# port positions of a generated cell from its bounding box's lower left
proc cell_ports {gname} {
    load $gname
    select top cell
    set bbox [box values]
    set ports {}
    set count [port last]
    for {set index 0} {$index <= $count} {incr index} {
        if {[catch {port $index name} pname] || $pname == ""} continue
        findlabel $pname
        set b [box values]
        lappend ports [list $pname [expr {[lindex $b 0] - [lindex $bbox 0]}] \
            [expr {[lindex $b 1] - [lindex $bbox 1]}]]
    }
    lappend ports [list origin [expr {-[lindex $bbox 0]}] [expr {-[lindex $bbox 1]}]]
    return [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}] $ports]
}

# generate every device once and measure it
set cells {}
foreach row $rows {
    foreach device $row {
        lassign $device name type params pins
        set gname [magic::gencell_makecell sg13g2::$type {*}$params]
        dict set cells $name [list $gname {*}[cell_ports $gname]]
    }
}

# pins of every row, relative to the row: x from the row's left, y from its bottom
set row_pins {}
set row_heights {}
set channel_nets {}
set row_index 0
foreach row $rows {
    set height 0.0
    foreach device $row {
        lassign [dict get $cells [lindex $device 0]] gname width h ports
        if {$h > $height} {set height $h}
    }
    lappend row_heights $height
    set x 0.0
    set places {}
    set list {}
    foreach device $row {
        lassign $device name type params netmap
        lassign [dict get $cells $name] gname width h ports
        set y0 [expr {($height - $h) / 2.0}]
        set origin [lsearch -inline -index 0 $ports origin]
        lappend places [list $name $gname [expr {$x + [lindex $origin 1]}] [expr {$y0 + [lindex $origin 2]}]]
        # The generator labels every strip but the last, so the strips are counted out
        # from the first two. The outer strips jog outwards, clear of the gate's stub.
        set found {}
        if {[string match sg13_hv_* $type]} {
            set first [lsearch -inline -regexp -index 0 $ports {^D0?$}]
            set second [lsearch -inline -regexp -index 0 $ports {^S1?$}]
            set pitch [expr {[lindex $second 1] - [lindex $first 1]}]
            set nf [dict get $params nf]
            for {set k 0} {$k <= $nf} {incr k} {
                set jog [expr {$k == 0 ? -0.3 : ($k == $nf ? 0.3 : 0.0)}]
                lappend found [list [expr {$k % 2 ? "S" : "D"}] \
                    [expr {[lindex $first 1] + $k * $pitch}] [lindex $first 2] $jog]
            }
            foreach port $ports {
                lassign $port pname px py
                if {$pname eq "B"} {
                    # the ring's left side, level with the centre
                    lappend found [list B $py [lindex $origin 2] 0.0]
                } elseif {$pname eq "G" && [lsearch -index 0 $found G] < 0} {
                    lappend found [list G $px $py 0.0]
                }
            }
        } else {
            foreach port $ports {
                lassign $port pname px py
                if {$pname eq "R2"} {
                    lappend found [list R2 $px $py [expr {[dict get $params w] / 2.0 + 0.45}]]
                } elseif {$pname ne "origin"} {
                    lappend found [list $pname $px $py 0.0]
                }
            }
        }
        foreach pin $found {
            lassign $pin key px py jog
            set net [dict get $netmap $key]
            set channel [expr {$type eq "cap_cmim" ? $row_index : $row_index + 1}]
            dict lappend channel_nets $channel $net
            lappend list [list $net [expr {$x + $px}] [expr {$y0 + $py}] $channel $type $key $jog]
        }
        set x [expr {$x + $width + $gap}]
    }
    lappend row_pins [list $places $list]
    incr row_index
}

# One track per net in each channel, in order of first use. VCM and the buffer's filtered
# input go first with VSS beside them, away from the pickup and buffer output tracks, because
# a few fF to those nets put the coil's common mode back on VCM. The pickup pins sit one track
# past the quiet nets and the preamp outputs go last. Side by side, OUTP put 13 fF on INP and
# 21 fF on INN, which turned the sensor's common-mode ring at each ramp peak into 0.7 mV of
# differential ring at the pins.
set quiet {VCM VCMF VSS}
set pickup {INP INN}
set outputs {OUTP OUTN}
proc quiet_first {nets} {
    global quiet pickup outputs
    set first {}
    foreach net $quiet {
        if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
    }
    set middle {}
    set last {}
    foreach net $nets {
        if {[lsearch -exact [concat $quiet $pickup] $net] >= 0} continue
        if {[lsearch -exact $outputs $net] >= 0} {
            lappend last $net
        } else {
            lappend middle $net
        }
    }
    set ordered [concat $first [lrange $middle 0 0]]
    foreach net $pickup {
        if {[lsearch -exact $nets $net] >= 0} {lappend ordered $net}
    }
    return [concat $ordered [lrange $middle 1 end] $last]
}
set channel_count [expr {[llength $rows] + 1}]
set tracks {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set nets {}
    if {[dict exists $channel_nets $channel]} {
        foreach net [dict get $channel_nets $channel] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    dict set tracks $channel [quiet_first $nets]
}

# row and channel positions; the channel below the capacitors also holds their top plate vias
set y 0.0
set channel_y {}
set row_y {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set count [llength [dict get $tracks $channel]]
    set extra [expr {$channel == $channel_count - 2 ? 4.0 : 0.0}]
    dict set channel_y $channel [expr {$y + $row_gap / 2.0}]
    set y [expr {$y + $row_gap + $count * $track_pitch + $extra}]
    if {$channel < $channel_count - 1} {
        lappend row_y $y
        set y [expr {$y + [lindex $row_heights $channel]}]
    }
}

# place the devices
load rv_preamp
set pins {}
foreach placed $row_pins ybase $row_y {
    lassign $placed places list
    foreach place $places {
        lassign $place name gname x y0
        getcell $gname child 0 0 parent $x [expr {$ybase + $y0}]
        identify $name
    }
    foreach pin $list {
        lassign $pin net px py channel type key jog
        lappend pins [list $net $px [expr {$ybase + $py}] $channel $type $key $jog]
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc track_y {channel net} {
    global tracks channel_y track_pitch
    set index [lsearch -exact [dict get $tracks $channel] $net]
    return [expr {[dict get $channel_y $channel] + $index * $track_pitch + $track_pitch / 2.0}]
}

# Stubs from the pins to their tracks. Every device pin climbs a Metal2 stub into the channel
# above its row, where each net has one Metal3 track; the capacitors reach down on Metal4.
set span {}
set half [expr {$stub_width / 2.0}]
foreach pin $pins {
    lassign $pin net px py channel type key jog
    set ty [track_y $channel $net]
    if {$type eq "cap_cmim"} {
        if {$key eq "C1"} {
            # top plate: TopMetal1 down past the plate, then a via stack to Metal4
            set land [expr {$ty + 2.5}]
            rect metal6 [expr {$px - 1.0}] $py [expr {$px + 1.0}] $land
            rect metal6 [expr {$px - 1.5}] [expr {$land - 1.5}] [expr {$px + 1.5}] [expr {$land + 1.5}]
            rect metal5 [expr {$px - 1.2}] [expr {$land - 1.2}] [expr {$px + 1.2}] [expr {$land + 1.2}]
            rect via5 [expr {$px - 0.6}] [expr {$land - 0.6}] [expr {$px + 0.6}] [expr {$land + 0.6}]
            rect via4 [expr {$px - 0.4}] [expr {$land - 0.4}] [expr {$px + 0.4}] [expr {$land + 0.4}]
            set start $land
        } else {
            rect via4 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
            set start $py
        }
        rect metal4 [expr {$px - 0.3}] $start [expr {$px + 0.3}] $ty
        rect via3 [expr {$px - 0.2}] [expr {$ty - 0.2}] [expr {$px + 0.2}] [expr {$ty + 0.2}]
        dict lappend span "$channel $net" $px
        continue
    }

    # rppd ends already carry Metal2
    if {$type ne "rppd"} {
        rect via1 [expr {$px - 0.12}] [expr {$py - 0.15}] [expr {$px + 0.12}] [expr {$py + 0.15}]
    }
    if {$jog != 0.0} {
        set to [expr {$px + $jog}]
        rect metal2 [expr {min($px, $to) - $half}] [expr {$py - 0.15}] [expr {max($px, $to) + $half}] \
            [expr {$py + 0.15}]
        set px $to
    }
    rect metal2 [expr {$px - $half}] $py [expr {$px + $half}] $ty
    rect via2 [expr {$px - $half}] [expr {$ty - 0.2}] [expr {$px + $half}] [expr {$ty + 0.2}]
    dict lappend span "$channel $net" $px
}

# nets in more than one channel get a Metal4 spine on the right
set net_channels {}
dict for {key xs} $span {
    lassign $key channel net
    dict lappend net_channels $net $channel
}
select top cell
set right [lindex [box values] 2]
set spines {}
set index 0
foreach net [quiet_first [dict keys $net_channels]] {
    if {[llength [dict get $net_channels $net]] > 1} {
        dict set spines $net [expr {$right + 2.0 + $index * $spine_pitch}]
        incr index
    }
}

# tracks, and spines joining them
set hw [expr {$track_width / 2.0}]
dict for {key xs} $span {
    lassign $key channel net
    set ty [track_y $channel $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set x2 [expr {$sx + $spine_width / 2.0}]
        rect via3 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$ty + 0.2}]
    }
    rect metal3 $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]
}
dict for {net sx} $spines {
    set ys {}
    foreach channel [dict get $net_channels $net] {lappend ys [track_y $channel $net]}
    rect metal4 [expr {$sx - $spine_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$sx + $spine_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports, labelled on their spine or track
set port_order {VDDA VSS EN IB INP INN VCM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN}
set index 1
foreach net $port_order {
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set ty [track_y [lindex [dict get $net_channels $net] 0] $net]
        box values [expr {$sx - 0.2}] [expr {$ty + 0.5}] [expr {$sx + 0.2}] [expr {$ty + 0.9}]
        label $net FreeSans 0.3 0 0 0 c metal4
    } else {
        set channel [lindex [dict get $net_channels $net] 0]
        set ty [track_y $channel $net]
        set x [tcl::mathfunc::min {*}[dict get $span "$channel $net"]]
        box values [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] [expr {$ty + 0.15}]
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    port make $index
    incr index
}

select top cell
puts "rv_preamp size [box values]"
save rv_preamp
gds write $out_gds
quit -noprompt
