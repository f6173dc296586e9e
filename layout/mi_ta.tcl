# ==========================================================================
# mi_ta.tcl
# Layout of the bulk-driven transconductor core
# ==========================================================================

# Run from the project root with the kit's magicrc; writes build/layout/.

drc off
snap internal
load mi_ta -silent

# ---------------------------------------------------------------- rules of the drawing

# Tracks are metal2 at a 0.6 um pitch, stubs metal1, risers metal3.
set track_pitch  0.6
set riser_pitch  0.8
set device_space 0.4
set well_margin  0.4
set well_space   1.4
set strip_pitch  0.83
# Magic extracts each segment 0.16 um longer than its drawn body, so the
# body is drawn that much short of 87.5 um.
set strip_length 87.34
set mim_side     11.05
set mim_gap      2.9

# ---------------------------------------------------------------- paint helpers

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ---------------------------------------------------------------- devices

# A MOSFET of nf fingers with shared source and drain stripes and each
# gate contacted above the channel. The first gate runs from (gx, gy) to
# (gx + l, gy + w), and the fingers repeat every l + 0.29 um.
proc draw_mos {model gx gy w l {nf 1}} {
    if {[string index $model 0] eq "p"} {
        set diff pdiff
        set contact pdiffc
    } else {
        set diff ndiff
        set contact ndiffc
    }
    set pitch [expr {$l + 0.29}]
    set top [expr {$gy + $w}]
    rect $diff [expr {$gx - 0.29}] $gy [expr {$gx + $nf * $pitch}] $top

    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$gx + $j * $pitch - 0.23}]
        set x1 [expr {$x + 0.17}]
        rect locali $x [expr {$gy - 0.02}] $x1 [expr {$top + 0.02}]
        rect metal1 [expr {$x - 0.03}] $gy [expr {$x1 + 0.03}] $top
        rect $contact $x [expr {$gy + 0.06}] $x1 [expr {$top - 0.06}]
        rect viali $x [expr {$gy + 0.06}] $x1 [expr {$top - 0.06}]
    }

    set pad [expr {max($l, 0.33) / 2.0}]
    set cut [expr {max($l - 0.16, 0.17) / 2.0}]
    for {set i 0} {$i < $nf} {incr i} {
        set x0 [expr {$gx + $i * $pitch}]
        set x1 [expr {$x0 + $l}]
        set cx [expr {$x0 + $l / 2.0}]
        rect $model $x0 $gy $x1 $top
        rect poly $x0 [expr {$gy - 0.13}] $x1 $gy
        rect poly $x0 $top $x1 [expr {$top + 0.15}]
        rect poly [expr {$cx - $pad}] [expr {$top + 0.15}] [expr {$cx + $pad}] [expr {$top + 0.485}]
        rect locali [expr {$cx - $pad}] [expr {$top + 0.235}] [expr {$cx + $pad}] [expr {$top + 0.405}]
        rect metal1 [expr {$cx - $cut - 0.06}] [expr {$top + 0.205}] [expr {$cx + $cut + 0.06}] [expr {$top + 0.435}]
        rect polycont [expr {$cx - $cut}] [expr {$top + 0.235}] [expr {$cx + $cut}] [expr {$top + 0.405}]
        rect viali [expr {$cx - $cut}] [expr {$top + 0.235}] [expr {$cx + $cut}] [expr {$top + 0.405}]
    }
}

# Well or substrate tap, centred on x
proc draw_tap {kind x gy {height 1.5}} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    rect $diff [expr {$x - 0.205}] $gy [expr {$x + 0.205}] [expr {$gy + $height}]
    rect locali $x0 [expr {$gy + 0.04}] $x1 [expr {$gy + $height - 0.04}]
    rect metal1 [expr {$x - 0.115}] $gy [expr {$x + 0.115}] [expr {$gy + $height}]
    rect $contact $x0 [expr {$gy + 0.12}] $x1 [expr {$gy + $height - 0.12}]
    rect viali $x0 [expr {$gy + 0.12}] $x1 [expr {$gy + $height - 0.12}]
}

# n+ to substrate diode of 0.5 x 0.5 um
proc draw_diode {x gy} {
    rect ndiode [expr {$x - 0.25}] $gy [expr {$x + 0.25}] [expr {$gy + 0.5}]
    rect locali [expr {$x - 0.27}] [expr {$gy + 0.06}] [expr {$x + 0.27}] [expr {$gy + 0.44}]
    rect metal1 [expr {$x - 0.25}] [expr {$gy + 0.03}] [expr {$x + 0.25}] [expr {$gy + 0.47}]
    rect ndiodec [expr {$x - 0.19}] [expr {$gy + 0.06}] [expr {$x + 0.19}] [expr {$gy + 0.44}]
    rect viali [expr {$x - 0.19}] [expr {$gy + 0.06}] [expr {$x + 0.19}] [expr {$gy + 0.44}]
}

# One straight res_xhigh_po_0p35 segment with its two contact heads
proc draw_strip {x y0 length} {
    set y1 [expr {$y0 + $length}]
    rect xpolyres [expr {$x - 0.175}] $y0 [expr {$x + 0.175}] $y1
    foreach {h0 h1} [list [expr {$y0 - 2.16}] $y0 $y1 [expr {$y1 + 2.16}]] {
        rect metal1 [expr {$x - 0.125}] [expr {$h0 + 0.03}] [expr {$x + 0.125}] [expr {$h1 - 0.03}]
        rect xpolycontact [expr {$x - 0.175}] $h0 [expr {$x + 0.175}] $h1
        rect viali [expr {$x - 0.095}] [expr {$h0 + 0.085}] [expr {$x + 0.095}] [expr {$h1 - 0.085}]
    }
}

# MIM unit: bottom plate on metal3, top plate on metal4
proc draw_mim {mx my side} {
    set mx1 [expr {$mx + $side}]
    set my1 [expr {$my + $side}]
    rect metal3 [expr {$mx - 0.2}] [expr {$my - 0.2}] [expr {$mx1 + 0.2}] [expr {$my1 + 0.2}]
    rect metal4 [expr {$mx + 0.195}] [expr {$my + 0.195}] [expr {$mx1 - 0.195}] [expr {$my1 - 0.195}]
    rect mimcap $mx $my $mx1 $my1
    rect mimcapcontact [expr {$mx + 0.2}] [expr {$my + 0.2}] [expr {$mx1 - 0.2}] [expr {$my1 - 0.2}]
}

# ---------------------------------------------------------------- placement

# Devices are placed left to right in rows. Every source, drain and tap
# leaves downwards on a metal1 stub to its track in the channel below the
# row, every gate upwards to the channel above.
set devices {}
set pins {}
set wells {}

proc add_pin {row x offset direction net} {
    global pins
    lappend pins [list $row $x $offset $direction $net]
}

# The well follows the outline of the devices in it, so that a well
# holding a short return carries no more area than it needs.
proc add_well_box {row x0 x1 height net} {
    global wells well_margin
    lappend wells [list $row [expr {$x0 - $well_margin}] [expr {$x1 + $well_margin}] $height $net]
}

proc add_tap {row x well_net {height 1.5}} {
    global devices
    set tap_x [expr {$x + 0.205}]
    if {$well_net eq ""} {
        lappend devices [list $row tap p $tap_x]
        add_pin $row $tap_x 0 down VSS
    } else {
        lappend devices [list $row tap n $tap_x $height]
        add_pin $row $tap_x 0 down $well_net
        add_well_box $row $x [expr {$x + 0.41}] $height $well_net
    }
    return [expr {$x + 0.41}]
}

proc place_row {row x items} {
    global devices device_space well_margin well_space
    set well_net ""
    set last_edge $x
    set last_height 1.5
    foreach item $items {
        switch [lindex $item 0] {
            well {
                if {$well_net ne ""} {
                    set last_edge [add_tap $row $x $well_net $tap_height]
                    set x [expr {$last_edge + $well_margin + $well_space}]
                }
                lassign $item kind well_net tap_height
                if {$tap_height eq ""} {set tap_height 1.5}
                set last_edge [add_tap $row [expr {$x + $well_margin}] $well_net $tap_height]
                set x [expr {$last_edge + $device_space}]
            }
            tap {
                # a tap between two tall devices keeps their height, or
                # the well would have a notch narrower than its spacing
                set last_edge [add_tap $row $x $well_net $last_height]
                set x [expr {$last_edge + $device_space}]
            }
            diode {
                lassign $item kind name net
                set center [expr {$x + 0.25}]
                lappend devices [list $row diode $center]
                add_pin $row $center 0.03 down $net
                set last_edge [expr {$center + 0.25}]
                set x [expr {$last_edge + $device_space}]
            }
            default {
                lassign $item model name w l left gate right nf
                if {$nf eq ""} {set nf 1}
                set gx [expr {$x + 0.29}]
                set pitch [expr {$l + 0.29}]
                lappend devices [list $row mos $model $gx $w $l $nf]
                for {set j 0} {$j <= $nf} {incr j} {
                    set net [expr {$j % 2 ? $right : $left}]
                    add_pin $row [expr {$gx + $j * $pitch - 0.145}] 0 down $net
                }
                for {set i 0} {$i < $nf} {incr i} {
                    add_pin $row [expr {$gx + $i * $pitch + $l / 2.0}] [expr {$w + 0.42}] up $gate
                }
                set last_edge [expr {$gx + $nf * $pitch}]
                if {$well_net ne ""} {
                    add_well_box $row $x $last_edge $w $well_net
                }
                set last_height [expr {max($w, 1.5)}]
                set x [expr {$last_edge + $device_space}]
            }
        }
    }
    if {$well_net ne ""} {
        set last_edge [add_tap $row $x $well_net $tap_height]
    }
    return [expr {$last_edge + $well_margin}]
}

# ---------------------------------------------------------------- rows

# Rows 1 and 2 hold the pfets. The pair is a common-centroid quad of
# separate wells (A1 B1 over B2 A2). Each well holds one half of the pair
# device, of the reference MR and of MSN that sit in its well, half of its
# drain dummy and one of its two returns, in the same order. A dummy well
# closes each row at the left and a VDDA well at the right. The pair
# wells' end taps run the full height of the pair, and the short devices
# sit last, because Magic measures the 15 um to a tap (LU.3) inside the
# shaped well.
#
# Each drain dummy has its gate on VSS, and its channel holds the middle
# stripe (ZDA, ZDB) on the outer stripes (z, ZREF). An off dummy left the
# stripe to leakage, and after wake at 0 C it drifted tens of mV and
# pulled its well through its junction. The stripe still keeps its own
# net, because with both stripes on z Magic lists the finger with one
# terminal and ext2spice puts the whole p+ of z on its source.
set pair_dummy {pmoslvt XD 16 8 VDDA VDDA VDDA}

set well_a {
    {pmoslvt MA    16   8    SA   IB   ZREF}
    {pmoslvt MRA   16   8    SR   IB   IB}
    {tap}
    {pmoslvt MDMA  16   0.35 Z    VSS  ZDA  2}
    {pmoslvt MSNA  2    8    SN   IB   NB}
}
set well_b {
    {pmoslvt MB    16   8    SB   IB   Z}
    {pmoslvt MRB   16   8    SR   IB   IB}
    {tap}
    {pmoslvt MDMB  16   0.35 ZREF VSS  ZDB  2}
    {pmoslvt MSNB  2    8    SN   IB   NB}
}

set row1 [list \
    {well VDDA} $pair_dummy \
    {well BA 16} {*}$well_a {pmoslvt MPA1 0.42 10 BA Q  PA} \
    {well BB 16} {*}$well_b {pmoslvt MPB1 0.42 10 BB Q  PB} \
    {well VDDA} $pair_dummy \
        {pmoslvt MQ    16   0.5  QS   Q    Q} \
        {pmoslvt MHA   12   2    HA   ENB  VDDA} \
        {pmoslvt MHR   12   2    HR   ENB  VDDA} \
]

set row2 [list \
    {well VDDA} $pair_dummy \
    {well BB 16} {*}$well_b {pmoslvt MPB2 0.42 10 PB Q  XB} \
    {well BA 16} {*}$well_a {pmoslvt MPA2 0.42 10 PA Q  XA} \
    {well VDDA} $pair_dummy \
        {pmoslvt MQ    16   0.5  QS   Q    Q} \
        {pmoslvt MQS   2    0.5  VDDA POR  QS} \
        {pmoslvt MUI   0.42 1    VDDA EN   IB} \
        {pmos    MSWA  0.42 0.35 VRA  ENB  XA} \
        {pmos    MSWA  0.42 0.35 VRA  ENB  XA} \
        {pmos    MSWB  0.42 0.35 VRB  ENB  XB} \
        {pmos    MSWB  0.42 0.35 VRB  ENB  XB} \
]

# Row 3 holds the nfets on the substrate and the resistor-node diodes.
set row3 {
    {tap}
    {nmoslvt MNA   10   8    FA   ZREF CA}
    {nmoslvt MNB   10   8    FB   ZREF CB}
    {tap}
    {nmoslvt MNB   10   8    FB   ZREF CB}
    {nmoslvt MNA   10   8    FA   ZREF CA}
    {nmoslvt MNAC  10   2    CA   NB   ZREF}
    {nmoslvt MNBC  10   2    CB   NB   Z}
    {tap}
    {nmoslvt MNBC  10   2    CB   NB   Z}
    {nmoslvt MNAC  10   2    CA   NB   ZREF}
    {nmos    MFA   2    0.5  VSS  EN   FA}
    {nmos    MFB   2    0.5  VSS  EN   FB}
    {tap}
    {nmoslvt MPRE  8    0.5  Z    PRE  ZREF}
    {nmoslvt MPRE  8    0.5  Z    PRE  ZREF}
    {nmoslvt MPRE  8    0.5  Z    PRE  ZREF}
    {nmoslvt MZCL  4    0.15 Z    ENB  REF}
    {nmoslvt MZRCL 4    0.15 ZREF ENB  REF}
    {nmoslvt MZCP  10   0.15 Z    POR  REF}
    {nmoslvt MZCP  10   0.15 Z    POR  REF}
    {nmoslvt MQN   2    4    FQ   NB   Q}
    {tap}
    {nmos    MQP   1    0.5  VSS  POR  Q}
    {nmos    MFQ   2    0.5  VSS  EN   FQ}
    {nmoslvt MND   1    4    FN   NB   NB}
    {nmos    MFN   2    0.5  VSS  EN   FN}
    {tap}
    {nmoslvt MS1   8    1    VRA  OUT  TS1}
    {nmoslvt MS2   8    1    VRB  IN   TS1}
    {nmoslvt MS2   8    1    VRB  IN   TS1}
    {nmoslvt MS1   8    1    VRA  OUT  TS1}
    {nmoslvt MS1   8    1    VRA  OUT  TS1}
    {nmoslvt MS2   8    1    VRB  IN   TS1}
    {nmoslvt MS2   8    1    VRB  IN   TS1}
    {nmoslvt MS1   8    1    VRA  OUT  TS1}
    {tap}
    {nmoslvt MT1   1    4    FT1  NB   TS1}
    {nmos    MFT1  2    0.5  VSS  EN   FT1}
    {nmoslvt MS3   8    1    VRA  REF  TS2}
    {nmoslvt MS5   8    1    VRA  REF  TS2}
    {nmoslvt MS6   8    1    VRB  REF  TS2}
    {nmoslvt MS5   8    1    VRA  REF  TS2}
    {nmoslvt MS6   8    1    VRB  REF  TS2}
    {nmoslvt MS5   8    1    VRA  REF  TS2}
    {nmoslvt MS6   8    1    VRB  REF  TS2}
    {nmoslvt MS4   8    1    VRB  TSEL TS2}
    {tap}
    {nmoslvt MT2   1    4    FT2  NB   TS2}
    {nmos    MFT2  2    0.5  VSS  EN   FT2}
    {tap}
    {diode DGSA  SA}
    {diode DGSB  SB}
    {diode DGSR  SR}
    {diode DGSN  SN}
    {diode DGVRA VRA}
    {diode DGVRB VRB}
    {tap}
}

set rows_x 0.0
set rows_right 0.0
foreach row {1 2 3} {
    set edge [place_row $row $rows_x [set row$row]]
    set rows_right [expr {max($rows_right, $edge)}]
}

# ---------------------------------------------------------------- resistor array

# Every resistor is a chain of 87.5 um segments. RA and RB alternate in
# the order A B B A so that both see the same gradient, as do RL1 and
# RL2. A chain starts on a bottom head.
set resistors {
    RL1 {VDDA VRA 20} RL2 {VDDA VRB 20}
    RA  {HA SA 2}     RB  {HA SB 2}
    RN  {VDDA SN 4}   RR  {HR SR 1}
}
set strip_order {}
for {set i 0} {$i < 10} {incr i} {
    lappend strip_order RL1 RL2 RL2 RL1
}
lappend strip_order RA RB RB RA RN RN RN RN RR
set jumper_level {RL1 0 RL2 1 RA 0 RB 1 RN 0 RR 0}

# ---------------------------------------------------------------- MIM units

# Sixteen quarter units in two rows of eight, top plate first as in the
# schematic. Each net's units are point-symmetric about the centre of the
# block and the eight divider columns run BA BB BB BA twice, so that both
# wells see the same plate gradient. The lower row drops to the channel
# below the block and the upper row rises to a channel above it.
set mim_lower {
    {IN BA} {OUT BB} {REF BB} {REF BA} {TSEL BA} {REF BB} {OUT BB} {IN BA}
}
set mim_upper {
    {IN BA} {OUT BB} {REF BB} {REF BA} {REF BA}  {REF BB} {OUT BB} {IN BA}
}
set mim_right [expr {$rows_x + [llength $mim_lower] * ($mim_side + $mim_gap) - $mim_gap}]
set array_x [expr {max($rows_right, $mim_right) + 3.0}]

# ---------------------------------------------------------------- channels

# Track order within each channel, bottom to top. VDDA runs between BA
# and BB, and each well has its own main input on its other side, so that
# both wells carry the same load and the same coupling to their inputs.
# Each return midpoint lies between its own well and VDDA. A midpoint
# next to IB took a kick of about 90 mV at wake, which its return then
# drew out of the well over several ms.
set net_order {
    TSEL IN BA PA VDDA PB BB OUT REF VSS HA HR SA SB SR SN VRA VRB XA XB
    CA CB FA FB FQ FN FT1 FT2 TS1 TS2 ZDA Z ZREF ZDB NB Q QS EN ENB POR PRE
    IB
}

array set channel_nets {}
foreach pin $pins {
    lassign $pin row x offset direction net
    if {$direction eq "down"} {set channel "sd$row"} else {set channel "g$row"}
    lappend channel_nets($channel) $net
}
foreach unit $mim_lower {
    lappend channel_nets(g1) {*}$unit
}
foreach unit $mim_upper {
    lappend channel_nets(g0) {*}$unit
}
lappend channel_nets(g0) VDDA
foreach {name spec} $resistors {
    lappend channel_nets(res) [lindex $spec 0] [lindex $spec 1]
}

set channels {res sd3 g3 sd2 g2 sd1 g1 g0}
foreach channel $channels {
    set ordered {}
    foreach net $net_order {
        if {$net in $channel_nets($channel)} {lappend ordered $net}
    }
    foreach net $channel_nets($channel) {
        if {$net ni $ordered} {error "net $net has no place in net_order"}
    }
    set channel_nets($channel) $ordered
}

# ---------------------------------------------------------------- vertical stack

proc channel_height {channel} {
    global channel_nets track_pitch
    return [expr {[llength $channel_nets($channel)] * $track_pitch + 0.4}]
}

proc row_height {row} {
    global devices
    set height 1.5
    foreach device $devices {
        if {[lindex $device 0] == $row && [lindex $device 1] eq "mos"} {
            set height [expr {max($height, [lindex $device 4])}]
        }
    }
    return $height
}

array set channel_base {}
set y 0.0
set channel_base(res) $y
set y [expr {$y + [channel_height res] + 0.6}]
foreach row {3 2 1} {
    set channel_base(sd$row) $y
    set y [expr {$y + [channel_height sd$row] + 1.0}]
    set row_y($row) $y
    set y [expr {$y + [row_height $row] + 0.9}]
    set channel_base(g$row) $y
    set y [expr {$y + [channel_height g$row] + 0.6}]
}
set mim_y [expr {$y + 3.0}]
set mim_upper_y [expr {$mim_y + $mim_side + $mim_gap}]
set channel_base(g0) [expr {$mim_upper_y + $mim_side + 3.0}]

proc track_y {channel net} {
    global channel_base channel_nets track_pitch
    set index [lsearch -exact $channel_nets($channel) $net]
    return [expr {$channel_base($channel) + 0.5 + $index * $track_pitch}]
}

# ---------------------------------------------------------------- draw devices and wells

foreach device $devices {
    set row [lindex $device 0]
    set gy $row_y($row)
    switch [lindex $device 1] {
        mos {
            lassign $device row kind model gx w l nf
            draw_mos $model $gx $gy $w $l $nf
        }
        tap {
            draw_tap {*}[lrange $device 2 3] $gy {*}[lrange $device 4 4]
        }
        diode {
            draw_diode [lindex $device 2] $gy
        }
    }
}

foreach well $wells {
    lassign $well row x0 x1 height net
    set gy $row_y($row)
    rect nwell $x0 [expr {$gy - 0.4}] $x1 [expr {$gy + $height + 0.4}]
}

# ---------------------------------------------------------------- stubs

# Each track spans the pins that land on it, kept as [xmin xmax].
array set span {}
proc widen {channel net x} {
    global span
    set key "$channel,$net"
    if {[info exists span($key)]} {
        lassign $span($key) x0 x1
        set span($key) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

foreach pin $pins {
    lassign $pin row x offset direction net
    set gy [expr {$row_y($row) + $offset}]
    if {$direction eq "down"} {
        set channel "sd$row"
        set yt [track_y $channel $net]
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $gy
    } else {
        set channel "g$row"
        set yt [track_y $channel $net]
        rect metal1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$yt + 0.16}]
    }
    via1_at $x $yt
    widen $channel $net $x
}

# ---------------------------------------------------------------- resistor array

set strip_base [expr {$channel_base(res) + [channel_height res] + 2.0 + 2.16}]
set strip_top [expr {$strip_base + $strip_length}]
set index 0
foreach name $strip_order {
    set x [expr {$array_x + $index * $strip_pitch}]
    draw_strip $x $strip_base $strip_length
    lappend strips($name) $x
    incr index
}

# Jumpers sit beyond the heads on metal2, one level for each resistor of
# an interleaved pair, so that the two chains never touch. Each joint is
# labelled with its resistor and position (RA_1 is the first joint of
# RA), so that the benches can give it an operating-point hint.
set chain_nodes {}
foreach {name spec} $resistors {
    lassign $spec first last count
    set xs $strips($name)
    if {[llength $xs] != $count} {error "$name has [llength $xs] segments, not $count"}
    set level [dict get $jumper_level $name]
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set head [expr {$strip_top + 2.16}]
            set yj [expr {$head + 0.45 + $level * 0.7}]
            foreach xv [list $xa $xb] {
                rect metal1 [expr {$xv - 0.13}] [expr {$head - 0.3}] [expr {$xv + 0.13}] $yj
                via1_at $xv $yj
            }
        } else {
            set head [expr {$strip_base - 2.16}]
            set yj [expr {$head - 0.45 - $level * 0.7}]
            foreach xv [list $xa $xb] {
                rect metal1 [expr {$xv - 0.13}] $yj [expr {$xv + 0.13}] [expr {$head + 0.3}]
                via1_at $xv $yj
            }
        }
        rect metal2 [expr {$xa - 0.16}] [expr {$yj - 0.16}] [expr {$xb + 0.16}] [expr {$yj + 0.16}]
        set node "${name}_[expr {$i + 1}]"
        box values [um [expr {$xa - 0.1}]] [um [expr {$yj - 0.1}]] [um [expr {$xa + 0.1}]] [um [expr {$yj + 0.1}]]
        label $node c metal2
        lappend chain_nodes $node
    }

    # chain ends down to the channel
    set foot [expr {$strip_base - 2.16 + 0.3}]
    set x [lindex $xs 0]
    set yt [track_y res $first]
    rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $foot
    via1_at $x $yt
    widen res $first $x

    # An odd chain ends on a top head, which comes down on metal3 over
    # its own segment, clear of the metal2 jumpers.
    set x [lindex $xs end]
    set yt [track_y res $last]
    if {$count % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $foot
        via1_at $x $yt
    } else {
        set head [expr {$strip_top + 2.16}]
        set yv [expr {$head + 2.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$head - 0.3}] [expr {$x + 0.13}] $yv
        via1_at $x $yv
        rect metal2 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
        via2_at $x $yv
        rect metal3 [expr {$x - 0.17}] [expr {$yt - 0.3}] [expr {$x + 0.17}] [expr {$yv + 0.3}]
        via2_at $x $yt
    }
    widen res $last $x
}

# ---------------------------------------------------------------- MIM units and straps

# Each bottom plate reaches its track on metal3. Each top plate leaves on
# a metal4 tab past the bottom plate to a via pad 2 um out, which keeps
# the metal3 below it 1.7 um from the MIM, then goes on on metal3.
proc draw_mim_row {units my channel direction} {
    global rows_x mim_side mim_gap
    set mx $rows_x
    if {$direction eq "down"} {
        set edge [expr {$my - 0.1}]
        set sign -1
        set inner [expr {$my + 0.6}]
    } else {
        set edge [expr {$my + $mim_side + 0.1}]
        set sign 1
        set inner [expr {$my + $mim_side - 0.6}]
    }
    set pad [expr {$edge + $sign * 1.9}]
    foreach unit $units {
        lassign $unit top bottom
        draw_mim $mx $my $mim_side

        set xb [expr {$mx + 2.0}]
        set yt [track_y $channel $bottom]
        rect metal3 [expr {$xb - 0.3}] [expr {min($yt, $edge) - 0.2}] [expr {$xb + 0.3}] [expr {max($yt, $edge) + 0.2}]
        via2_at $xb $yt
        widen $channel $bottom $xb

        set xt [expr {$mx + 6.0}]
        set yt [track_y $channel $top]
        rect metal4 [expr {$xt - 0.5}] [expr {min($pad, $inner) - 0.3}] [expr {$xt + 0.5}] [expr {max($pad, $inner) + 0.3}]
        rect metal3 [expr {$xt - 0.3}] [expr {min($yt, $pad) - 0.3}] [expr {$xt + 0.3}] [expr {max($yt, $pad) + 0.3}]
        rect via3 [expr {$xt - 0.2}] [expr {$pad - 0.2}] [expr {$xt + 0.2}] [expr {$pad + 0.2}]
        via2_at $xt $yt
        widen $channel $top $xt
        set mx [expr {$mx + $mim_side + $mim_gap}]
    }
}

draw_mim_row $mim_lower $mim_y g1 down
draw_mim_row $mim_upper $mim_upper_y g0 up

# ---------------------------------------------------------------- risers

# A net on more than one channel gets a metal3 riser left of the rows.
set riser_x [expr {$rows_x - 2.0}]
foreach net $net_order {
    set found {}
    foreach channel $channels {
        if {$net in $channel_nets($channel)} {lappend found $channel}
    }
    if {[llength $found] < 2} continue
    set ys {}
    foreach channel $found {
        set yt [track_y $channel $net]
        lappend ys $yt
        via2_at $riser_x $yt
        widen $channel $net $riser_x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$riser_x - 0.17}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$riser_x + 0.17}] [expr {[lindex $ys end] + 0.3}]
    set riser_x [expr {$riser_x - $riser_pitch}]
}

# ---------------------------------------------------------------- tracks

foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x0 x1
    set yt [track_y $channel $net]
    rect metal2 [expr {$x0 - 0.3}] [expr {$yt - 0.16}] [expr {$x1 + 0.3}] [expr {$yt + 0.16}]
}

# ---------------------------------------------------------------- ports

# Port order follows the schematic's subcircuit line. The inner nets
# that the benches set or probe are labelled too, so that they keep their
# names in an extraction that no longer matches the schematic.
proc label_track {net} {
    global channels span
    foreach channel $channels {
        if {[info exists span($channel,$net)]} {
            set x [expr {[lindex $span($channel,$net) 1] + 0.1}]
            set yt [track_y $channel $net]
            box values [um [expr {$x - 0.1}]] [um [expr {$yt - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$yt + 0.1}]]
            label $net c metal2
            return
        }
    }
    error "net $net has no track"
}

set ports {VDDA VSS IN TSEL OUT REF Z ZREF IB EN ENB PRE POR BA BB}
set index 1
foreach net $ports {
    label_track $net
    port make $index
    incr index
}
foreach net {SA SB SR SN PA PB} {
    label_track $net
}

# ---------------------------------------------------------------- write

# Hints for the resistor joints, which the schematic does not have.
# Every joint lies between two nodes a few tens of mV under VDDA.
file mkdir build/layout
set hints [open build/layout/mi_ta_joints.spice w]
puts $hints "* mi_ta_joints.spice, written by layout/mi_ta.tcl"
foreach node $chain_nodes {
    puts $hints ".nodeset v(xdut.xta.[string tolower $node])=\{vdd - 0.015\}"
}
close $hints


select top cell
gds write build/layout/mi_ta.gds
puts "mi_ta: [box values] internal units"
quit -noprompt
