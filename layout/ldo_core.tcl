# ldo_core, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# start from nothing: load would pick up the last run's ldo_core.mag
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }

units microns
snap internal
drc off
load ldo_core -silent

# grid and pitches, in um
set gap 0.6
set ring_in 0.8
set ring_w 0.6
set track_pitch 0.72
set track_w 0.32
set trunk_pitch 1.0
set res_gap 0.48
set res_l 4.32

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# place a generated cell with its bounding box's lower left at x y
set serial 0
proc place {gen params x y} {
    global serial
    incr serial
    set name d$serial
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    move to [q $x]um [q $y]um
    set bb [box values]
    select clear
    return $bb
}

# terminals waiting for their stubs, {row side x y net}: a down terminal
# drops to the channel under its row, an up terminal rises to the one above
set terms {}
proc term {side x y net} {
    global terms row
    lappend terms [list $row $side $x $y $net]
}

# one row of groups, each {ring well devices} with ring psub, nwell or none;
# a device is {mos TYPE W L GATE SOURCE DRAIN}, {res A B STRIPES},
# {cap TOP BOTTOM W L} or {space WIDTH}; returns the row's top
proc draw_row {groups x0 y0} {
    global gap ring_in ring_w res_gap res_l
    set x $x0
    set top $y0
    foreach group $groups {
        lassign $group ring well devices
        if {$ring eq "none"} { set m 0 } else { set m [expr {$ring_w + $ring_in}] }
        set gx0 $x
        set cx [expr {$x + $m}]
        set by [expr {$y0 + $m}]
        set gtop $by
        foreach dev $devices {
            set kind [lindex $dev 0]
            if {$kind eq "mos"} {
                lassign $dev kind type w l g s d
                set dw [expr {$l + 0.58}]
                if {$type eq "nlvt"} { set gen nfet_01v8_lvt } else { set gen ${type}_01v8 }
                set bb [place sky130_fd_pr__$gen [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0] $cx $by]
                # centre the fet on its slot of diffusion width and gap
                set mid [expr {$cx + $dw / 2.0 + $gap / 2.0}]
                set shift [expr {$mid - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
                if {abs($shift) > 0.001} {
                    select cell d$::serial
                    move e [q $shift]um
                    select clear
                }
                # magic's box stops at the gate contact's poly, 0.46 above the
                # diffusion and 0.185 above the middle of the gate's metal1
                set btop [lindex $bb 3]
                set sdy [expr {$btop - 0.46 - $w / 2.0}]
                set off [expr {$l / 2.0 + 0.145}]
                term down [expr {$mid - $off}] $sdy $s
                term down [expr {$mid + $off}] $sdy $d
                term up $mid [expr {$btop - 0.185}] $g
                set cx [expr {$cx + $dw + $gap}]
                if {$btop > $gtop} { set gtop $btop }
            } elseif {$kind eq "res"} {
                # n stripes of one length joined by the generator into a
                # serpentine; a lone stripe is a plain unit with metal1 pads
                lassign $dev kind a b n
                set bb [place sky130_fd_pr__res_xhigh_po_0p35 [list l $res_l w 0.35 m 1 nx $n snake [expr {$n > 1}] guard 0] $cx $by]
                lassign $bb x1 y1 x2 y2
                set xa [expr {$x1 + 0.175}]
                set xb [expr {$x2 - 0.175}]
                if {$n == 1} {
                    term down $xa [expr {$y1 + 0.5}] $a
                    term up $xb [expr {$y2 - 0.5}] $b
                } else {
                    set ylo [expr {$y1 + 1.0}]
                    set yhi [expr {$y2 - 1.0}]
                    end_pad $xa $ylo
                    term down $xa $ylo $a
                    if {$n % 2 == 0} {
                        end_pad $xb $ylo
                        term down $xb $ylo $b
                    } else {
                        end_pad $xb $yhi
                        term up $xb $yhi $b
                    }
                }
                set cx [expr {$x2 + $res_gap}]
                if {$y2 > $gtop} { set gtop $y2 }
            } elseif {$kind eq "space"} {
                set cx [expr {$cx + [lindex $dev 1]}]
            } elseif {$kind eq "cap"} {
                lassign $dev kind ctop cbot cw cl
                set bb [place sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cl m 1] $cx [expr {$by + 2.4}]]
                lassign $bb x1 y1 x2 y2
                set mx [expr {($x1 + $x2) / 2.0 - 1.0}]
                # both plates leave on metal4, the bottom one through the generator's
                # strip at the right, so no other metal3 comes near the cap
                set bx [expr {$x2 - 0.26}]
                rect metal4 [expr {$bx - 0.24}] [expr {$y1 - 2.1}] [expr {$bx + 0.24}] [expr {$y1 + 1.0}]
                stack $bx [expr {$y1 - 1.8}]
                term down $bx [expr {$y1 - 1.8}] $cbot
                rect metal4 [expr {$mx - 0.4}] [expr {$y2 - 1.0}] [expr {$mx + 0.4}] [expr {$y2 + 2.3}]
                stack $mx [expr {$y2 + 2.0}]
                term up $mx [expr {$y2 + 2.0}] $ctop
                set y2 [expr {$y2 + 1.0}]
                set cx [expr {$x2 + 2.0}]
                if {$y2 + 1.6 > $gtop} { set gtop [expr {$y2 + 1.6}] }
            }
        }
        set gx1 [expr {$cx - $gap + $ring_in}]
        set gy1 [expr {$gtop + $ring_in}]
        if {$ring ne "none"} {
            set rx0 [expr {$gx0}]
            set ry0 [expr {$y0}]
            set rx1 [expr {$gx1 + $ring_w}]
            set ry1 [expr {$gy1 + $ring_w}]
            if {$ring eq "nwell"} {
                set diff nsd
                set cont nsc
                rect nwell [expr {$rx0 - 0.2}] [expr {$ry0 - 0.2}] [expr {$rx1 + 0.2}] [expr {$ry1 + 0.2}]
            } else {
                set diff psd
                set cont psc
            }
            guard_ring $diff $cont $rx0 $ry0 $rx1 $ry1
            # tie the ring at its lower left corner
            set tx [expr {$rx0 + $ring_w / 2.0}]
            set ty [expr {$ry0 + $ring_w / 2.0}]
            pad mcon $tx $ty 0.17
            pad metal1 $tx $ty 0.29
            term down $tx $ty $well
            set gx1 $rx1
            set gy1 $ry1
        }
        if {$gy1 > $top} { set top $gy1 }
        set x [expr {$gx1 + 2.0}]
    }
    return $top
}

# metal1 on a serpentine end, whose contact the generator leaves at local interconnect
proc end_pad {x y} {
    pad mcon $x $y 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
}

# metal4 down to a metal1 pad
proc stack {x y} {
    pad via3 $x $y 0.32
    pad metal3 $x $y 0.5
    pad via2 $x $y 0.28
    pad metal2 $x $y 0.45
    pad via1 $x $y 0.26
    pad metal1 $x $y 0.32
}

# tap ring of one diffusion width with a line of contacts down its middle
proc guard_ring {diff cont x0 y0 x1 y1} {
    global ring_w
    set c [expr {($ring_w - 0.17) / 2.0}]
    foreach {a b cc d} [list $x0 $y0 $x1 [expr {$y0 + $ring_w}] \
                            $x0 [expr {$y1 - $ring_w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $ring_w}] $y1 \
                            [expr {$x1 - $ring_w}] $y0 $x1 $y1] {
        rect $diff $a $b $cc $d
        rect locali $a $b $cc $d
    }
    rect $cont [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x1 - $c}] [expr {$y0 + $c + 0.17}]
    rect $cont [expr {$x0 + $c}] [expr {$y1 - $c - 0.17}] [expr {$x1 - $c}] [expr {$y1 - $c}]
    rect $cont [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x0 + $c + 0.17}] [expr {$y1 - $c}]
    rect $cont [expr {$x1 - $c - 0.17}] [expr {$y0 + $c}] [expr {$x1 - $c}] [expr {$y1 - $c}]
}

# metal1 stub from a terminal down or up to its track, with a via onto it
proc stub {x y track} {
    if {$track < $y} {
        rect metal1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$track + 0.16}]
    }
    pad metal1 $x $track 0.32
    pad via1 $x $track 0.26
}

# label and port on a trunk
proc port_label {net x y index} {
    box [q [expr {$x - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $net c metal3
    port make $index
}

# nets that leave a row downwards or upwards, in the order met
proc row_nets {groups side} {
    set nets {}
    foreach group $groups {
        lassign $group ring well devices
        if {$ring ne "none" && $side eq "down"} { lappend nets $well }
        foreach dev $devices {
            switch [lindex $dev 0] {
                mos {
                    if {$side eq "down"} { lappend nets [lindex $dev 5] [lindex $dev 6] } else { lappend nets [lindex $dev 4] }
                }
                res {
                    lassign $dev kind ra rb n
                    if {$side eq "down"} { lappend nets $ra }
                    if {($n % 2 == 0) == ($side eq "down")} { lappend nets $rb }
                }
                cap {
                    if {$side eq "down"} { lappend nets [lindex $dev 2] } else { lappend nets [lindex $dev 1] }
                }
            }
        }
    }
    set out {}
    foreach n $nets {
        if {[lsearch -exact $out $n] < 0} { lappend out $n }
    }
    return $out
}

# device lists
proc nfet {w l g s d} { return [list mos nfet $w $l $g $s $d] }
proc pfet {w l g s d} { return [list mos pfet $w $l $g $s $d] }
proc nlvt {w l g s d} { return [list mos nlvt $w $l $g $s $d] }
proc repeat {n item} { return [lrepeat $n $item] }

# pattern letters picked from a table of devices
proc pattern {letters table} {
    set out {}
    foreach c [split $letters ""] { lappend out [dict get $table $c] }
    return $out
}

# bm1, bm2 and subtractor nmos
set big [dict create \
    A [nfet 7 8 n1g vss na1] B [nfet 7 8 n1g r1t nb1] C [nfet 7 8 n1g vss nc1] D [nfet 7 8 vss vss vss]]
set casc [dict create \
    a [nfet 5 2 n1t na1 n1g] b [nfet 5 2 n1t nb1 p1c] c [nfet 5 2 n1t nc1 sub] D [nfet 5 2 vss vss vss]]
set bm2n [dict create A [nfet 5 1 n2g vss n2g] B [nfet 5 1 n2g r2t p2g] D [nfet 5 1 vss vss vss]]

# pmos
set bm1p [dict create A [pfet 5 8 p1g vin pa1] B [pfet 5 8 p1g vin pb1] D [pfet 5 8 vin vin vin] \
    a [pfet 5 2 p1c pa1 n1t] b [pfet 5 2 p1c pb1 p1g] v [pfet 7 1 p1c pov vref]]
set bm2p [dict create A [pfet 5 8 p2g vin n2g] B [pfet 5 8 p2g vin p2g] D [pfet 5 8 vin vin vin] \
    x [pfet 5 8 p2g vin ma] y [pfet 5 8 p2g ma sub]]
set refp [dict create R [pfet 7 8 sub vin sub] V [pfet 7 8 sub vin pov] O [pfet 5 8 sub vin ibias] \
    D [pfet 7 8 vin vin vin]]

# ladder from ground: r0, half lsb, 1, 2, 4, 8 and 16 lsb; the stripe
# counts of the lsb multiples make up for the serpentine's end length
# magic names a resistor's right-hand end first, so that end takes the
# schematic's first terminal: the kit's model is not symmetric, and with
# its ends the other way round r2 found a false operating point of
# megavolts at power-up in 2 of 30 runs at slow
set dummy {res vss vss 1}
set ladder [list $dummy {res l0 vss 19} {res l1 l0 1} {res l2 l1 2} {res l3 l2 4} \
    {res l4 l3 9} {res l5 l4 18} {res lt l5 36} $dummy]
set mult [list $dummy {res p1c p1g 36} {res n1g n1t 49} {res vss r1t 14} {res vss r2t 28} $dummy]

# each switch sits under the middle of the segment it shorts, or just
# right of the previous one where the segments are narrow
set switches {}
set seg_x 0.0
set slot_x 0.0
foreach unit $ladder switch {- - {gh l0 l1} {g0 l1 l2} {g1 l2 l3} {g2 l3 l4} {g3 l4 l5} {g4 l5 lt} -} {
    set n [lindex $unit 3]
    set width [expr {($n - 1) * ($res_gap + 0.35) + 0.35}]
    if {$switch ne "-"} {
        set lead [expr {max(0.0, $seg_x + $width / 2.0 - 0.665 - $slot_x)}]
        if {$lead > 0} { lappend switches [list space $lead] }
        lappend switches [nfet 1 0.15 {*}$switch]
        set slot_x [expr {$slot_x + $lead + 1.33}]
    }
    set seg_x [expr {$seg_x + $width + $res_gap}]
}

set inv_n [list [nfet 0.42 0.15 done vss gh] [nfet 0.42 0.15 done vss bleed]]
set inv_p [list [pfet 0.42 0.15 done vout gh] [pfet 0.42 0.15 done vout bleed]]
foreach i {0 1 2 3 4} {
    lappend inv_n [nfet 0.42 0.15 trim$i vss g$i]
    lappend inv_p [pfet 0.42 0.15 trim$i vout g$i]
}

set misc [list [nfet 0.42 1 stx vss p1g] [nfet 0.42 1 stx vss p2g] \
    [nfet 5 0.5 n1g sx stx] [nfet 5 0.5 n2g vss sx] \
    [nlvt 1.2 1 vref md vref] [nlvt 1.2 1 vref lt md] [nlvt 1.2 1 vref lt md] [nlvt 1.2 1 vref md vref] \
    [nfet 1 0.5 bleed bm vout]]
set bleed [concat [list [nfet 7 0.5 vss vss vss]] [repeat 38 [nfet 7 0.5 n2g vss bm]] [list [nfet 7 0.5 vss vss vss]]]

# rows from the bottom: vref filter, ladder, switches and inverters (the
# pfets in their own well on vout), start-up and bleed, multiplier resistors,
# then the 72 nmos units of bm1 and the I1 copy, each row centred on itself
set rows {}
lappend rows [list [list none - [list {cap vref vss 30 30}]]]
lappend rows [list [list psub vss $ladder]]
lappend rows [list [list psub vss [concat $switches $inv_n]] [list nwell vout $inv_p]]
lappend rows [list [list psub vss [concat $misc $bleed]] [list none - [list {cap vin stx 10 10}]]]
lappend rows [list [list psub vss $mult]]
for {set i 0} {$i < 6} {incr i} {
    lappend rows [list [list psub vss [pattern DBABBCBBCBBABD $big]]]
}
lappend rows [list [list psub vss [pattern DabbbbcbbabbcbbbbacD $casc]] [list psub vss [pattern DBBBBABBBBD $bm2n]]]
lappend rows [list [list nwell vin [pattern DABBAABBADabvv $bm1p]]]
lappend rows [list [list nwell vin [pattern DxBAABBAAByD $bm2p]]]
lappend rows [list [list nwell vin [pattern DORVORVOVROVROD $refp]]]

set ports {vin vout vss trim4 trim3 trim2 trim1 trim0 done vref ibias}

# tracks of each channel: the row below's upward nets under the row above's downward ones
set nrows [llength $rows]
set channels {}
for {set k 0} {$k <= $nrows} {incr k} {
    set up {}
    set down {}
    if {$k > 0} { set up [row_nets [lindex $rows [expr {$k - 1}]] up] }
    if {$k < $nrows} { set down [row_nets [lindex $rows $k] down] }
    lappend channels [list $up $down]
}

# a trunk for every port and every net on more than one track
set seen [dict create]
foreach ch $channels {
    foreach n [concat {*}$ch] { dict incr seen $n }
}
set trunks $ports
dict for {n c} $seen {
    if {$c > 1 && [lsearch -exact $trunks $n] < 0} { lappend trunks $n }
}
set x0 [expr {[llength $trunks] * $trunk_pitch + 1.5}]

# rows and channels, bottom up
set margin 0.6
set y 0.0
set track_y [dict create]
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [lindex $channels $k] up down
    set j 0
    foreach n $up {
        dict set track_y $k up $n [expr {$y + $margin + ($j + 0.5) * $track_pitch}]
        incr j
    }
    foreach n $down {
        dict set track_y $k down $n [expr {$y + $margin + ($j + 0.5) * $track_pitch}]
        incr j
    }
    set y [expr {$y + 2 * $margin + $j * $track_pitch}]
    if {$k < $nrows} {
        set row $k
        set y [draw_row [lindex $rows $k] $x0 $y]
    }
}

# stubs and their tracks
set extent [dict create]
foreach t $terms {
    lassign $t r side x ty net
    if {$side eq "down"} { set k $r } else { set k [expr {$r + 1}] }
    set yy [dict get $track_y $k $side $net]
    stub $x $ty $yy
    set key [list $k $side $net]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] a b
        dict set extent $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

# metal2 tracks along the channels, each reaching its net's metal3 trunk
# at the left where the net has one
set span [dict create]
dict for {key ext} $extent {
    lassign $key k side net
    lassign $ext a b
    set yy [dict get $track_y $k $side $net]
    set c [lsearch -exact $trunks $net]
    if {$c >= 0} {
        set tx [expr {($c + 0.5) * $trunk_pitch}]
        set a [expr {$tx - 0.15}]
        pad via2 $tx $yy 0.28
        pad metal3 $tx $yy 0.4
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $yy)}] [expr {max($hi, $yy)}]]
        } else {
            dict set span $net [list $yy $yy]
        }
    }
    rect metal2 [expr {$a - 0.16}] [expr {$yy - $track_w / 2.0}] [expr {$b + 0.16}] [expr {$yy + $track_w / 2.0}]
}
foreach net $trunks {
    set tx [expr {([lsearch -exact $trunks $net] + 0.5) * $trunk_pitch}]
    lassign [dict get $span $net] lo hi
    rect metal3 [expr {$tx - 0.2}] [expr {$lo - 0.35}] [expr {$tx + 0.2}] [expr {$hi + 0.35}]
}

# port labels on the trunks
set i 0
foreach net $ports {
    incr i
    lassign [dict get $span $net] lo hi
    port_label $net [expr {([lsearch -exact $trunks $net] + 0.5) * $trunk_pitch}] $hi $i
}

select top cell
puts "ldo_core: [llength $rows] rows, [llength $trunks] trunks, bbox [box values]"
writeall force
gds write ldo_core
quit -noprompt
