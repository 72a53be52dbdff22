# caequad PPF core

# trim unit sizes (um), as in the trim unit schematic
set unit_cap 1.15
set unit_res_w 0.5
set unit_res_l 6.0
set switch_w 9.0
set switch_l 0.45
set switch_ng 2

# filter sizes (um)
set first_cap 7.44
set second_cap 5.26
set first_res_l 11.805
set second_res_l 10.345
set bias_res_l 4.45

# output spines and the grounded shield between them on the vertical axis
# Each spine keeps one TopMetal1 space (1.64 um) from the shield, because an unshielded 2 um gap coupled
# i_p to q_n and i_n to q_p by about 5 fF, which turned the core 3 degrees off quadrature.
set output_x 2.5
set output_w 2.0
set shield_w 1.64

# one quarter of the 45 um decoupling MIM in each quadrant
set decouple_w 44
set decouple_l 11.5

proc snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

# The kit's rule MIM.f asks for 1.30 um2, which a 1.14 um square misses by 0.0004 um2, so a MIM that small
# is drawn 5 nm taller. LVS compares sizes within 1 percent and takes this.
set unit_cap_l [format %.3f [expr {max($unit_cap, ceil(1.30 / $unit_cap / 0.005 - 1e-6) * 0.005)}]]

# unit geometry from the sizes
# The offsets are those of the kit's PCells: nmosHV contact strips 0.16 um wide at a pitch of l + 0.38 um,
# gates from 0.34 um, thick oxide 0.34 um past the last strip, rppd heads 0.13 um beyond the body.
set finger [snap [expr {$switch_w / $switch_ng}]]
set strip_pitch [snap [expr {$switch_l + 0.38}]]
set gate_right [snap [expr {0.34 + $switch_ng * $strip_pitch - 0.38}]]
set res_x [snap [expr {$switch_ng * $strip_pitch + 1.24}]]
set res_right [snap [expr {$res_x + $unit_res_w - 0.02}]]
set bar_low [snap [expr {max($finger, $unit_res_l) + 0.2}]]
set cap_x 1.0
set cap_y [snap [expr {$bar_low + 1.0}]]
set strip_low [snap [expr {$cap_y - 0.2}]]
set top [snap [expr {$strip_low + max($unit_cap_l + 0.4, 1.64)}]]
set unit_top [snap [expr {$cap_y + $unit_cap_l + 0.6}]]

# pitches: rppd to the next switch, MIM plates apart, code tracks clear of the via stack below
set pitch_x [snap [expr {max($res_x + $unit_res_w + 1.0, $unit_cap + 1.5)}]]
set pitch_y [snap [expr {$unit_top + 4.35}]]

set root [pwd]
set out_dir [file normalize [lindex $argv end]]
file mkdir $out_dir
cd $out_dir
set devices caequad_ppf_devices.gds

# start from empty cells, because load reads any .mag that an earlier run left here
foreach cell {ppf_unit ppf_bank ppf_quadrant ppf_straight ppf_crossed caequad_ppf} {
    file delete -force $cell.mag
}

# generate the kit PCells
exec $env(PYTHON_EXE) $root/layout/devices.py $devices \
    cap_unit=cmim:w=${unit_cap}u,l=${unit_cap_l}u \
    res_unit=rppd:w=${unit_res_w}u,l=${unit_res_l}u,b=0 \
    switch=nmosHV:w=${switch_w}u,l=${switch_l}u,ng=${switch_ng} \
    tap=ptap1:w=0.78u,l=0.78u \
    cap_first=cmim:w=${first_cap}u,l=${first_cap}u \
    cap_second=cmim:w=${second_cap}u,l=${second_cap}u \
    cap_decouple=cmim:w=${decouple_w}u,l=${decouple_l}u \
    res_first=rsil:w=1u,l=${first_res_l}u \
    res_second=rsil:w=1u,l=${second_res_l}u \
    res_bias=rppd:w=0.5u,l=${bias_res_l}u,b=0 >@ stdout

gds readonly true
gds read $devices

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

proc stack {x1 y1 x2 y2 layers} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# trim unit: switch, rppd beside it, MIM above
load ppf_unit -silent
place switch 0 0
place res_unit $res_x 0
place cap_unit $cap_x $cap_y
place tap [expr {$res_x - 0.9}] -2.1

# join the gate fingers below the channel
rect poly 0.34 -0.48 $gate_right -0.18
rect pc $strip_pitch -0.48 [expr {$strip_pitch + 0.3}] -0.18
rect m1 $strip_pitch -1.0 [expr {$strip_pitch + 0.3}] -0.18
rect via1 $strip_pitch -1.0 [expr {$strip_pitch + 0.3}] -0.7
rect m2 $strip_pitch -4.0 [expr {$strip_pitch + 0.3}] -0.7

# sources down to the ground rail, drains up to the bar
for {set strip 0} {$strip <= $switch_ng} {incr strip} {
    set x [expr {0.07 + $strip * $strip_pitch}]
    if {$strip % 2 == 0} {
        rect m1 $x -1.9 [expr {$x + 0.16}] 0
    } else {
        rect m1 $x $finger [expr {$x + 0.16}] [expr {$bar_low + 0.4}]
    }
}

# rppd foot to the ground rail, head to the bar
rect m1 [expr {$res_x + 0.02}] -1.9 $res_right -0.13
rect m1 [expr {$res_x + 0.02}] [expr {$unit_res_l + 0.13}] $res_right [expr {$bar_low + 0.4}]

# bar from the drains to the rppd head, up to the MIM bottom plate
rect m1 [expr {0.07 + $strip_pitch}] $bar_low $res_right [expr {$bar_low + 0.4}]
stack 2.1 $bar_low 2.5 [expr {$bar_low + 0.4}] {via1 via2 via3 via4}
rect m5 2.1 $bar_low 2.5 [expr {$bar_low + 0.6}]
save ppf_unit

# bank: four rows of eight slots
# The LSB slot (L) gets its unit from the core, one per quadrant, so a bank keeps no unit of its own there.
set tracks {{-2.6 -2.2} {-3.3 -2.9} {-4.0 -3.6}}
set rows {
    {4 4 4 4 4 4 4 4}
    {3 3 3 3 3 3 3 3}
    {4 4 4 4 4 4 4 4}
    {2 2 2 2 1 1 L -}
}
set track_of {4 0 3 0 2 0 1 1 0 2}
set spine_x {0 -4.2 1 -3.4 2 -2.6 3 -1.8 4 -1.0}
load ppf_bank -silent
set width [expr {8 * $pitch_x}]
set row 0
foreach bits $rows {
    set y0 [expr {$row * $pitch_y}]
    set used {}
    set column 0
    foreach bit $bits {
        set x0 [expr {$column * $pitch_x}]
        if {$bit eq "L"} {
            dict set used 2 0
        } elseif {$bit ne "-"} {
            place ppf_unit $x0 $y0
            set track [dict get $track_of $bit]
            lassign [lindex $tracks $track] low high
            rect via2 [expr {$x0 + $strip_pitch}] [expr {$y0 + $low}] [expr {$x0 + $strip_pitch + 0.3}] [expr {$y0 + $high}]
            dict set used $track $bit
        }
        incr column
    }

    # ground rail, MIM top plates and code tracks of the row
    rect m1 -4.6 [expr {$y0 - 1.9}] [expr {$width + 0.8}] [expr {$y0 - 1.5}]
    rect m6 -0.3 [expr {$y0 + $strip_low}] [expr {$width + 5.0 - $output_x}] [expr {$y0 + $top}]
    dict for {track bit} $used {
        lassign [lindex $tracks $track] low high
        rect m3 -4.6 [expr {$y0 + $low}] [expr {$width - 2.6}] [expr {$y0 + $high}]
        set x [dict get $spine_x $bit]
        rect via3 $x [expr {$y0 + $low}] [expr {$x + 0.4}] [expr {$y0 + $high}]
    }
    incr row
}

# code spines, ground spine and the phase spine
set height [expr {3 * $pitch_y + $top}]
foreach {bit x} $spine_x {
    rect m4 $x -4.0 [expr {$x + 0.4}] [expr {$height - 1.0}]
}
rect m1 [expr {$width + 0.2}] -1.9 [expr {$width + 0.8}] [expr {3 * $pitch_y - 1.5}]
rect m6 [expr {$width + 5.0 - $output_x - $output_w}] $strip_low [expr {$width + 5.0 - $output_x}] $height
save ppf_bank

# quadrant: bank, filter slice, its quarter of the decoupling MIM
# Drawn as the upper left quadrant, with the centre of the core at the origin.
# The bank's phase spine stays output_x left of the axis whatever the pitch, so the spines and the link boxes keep their places.
set bank_x [snap [expr {-8 * $pitch_x - 5.0}]]
set bank_y 26.0
set decouple_x [expr {-1.2 - $decouple_w}]
set decouple_y [snap [expr {$bank_y + 3 * $pitch_y + $unit_top + 2.6}]]
set edge_x [snap [expr {$bank_x - 7.7}]]
load ppf_quadrant -silent
place ppf_bank $bank_x $bank_y

# filter devices
place cap_second -12.0 8.0
place res_second -15.0 8.0
place res_bias -17.5 8.0
place cap_first -29.0 8.0
place res_first -33.0 6.6
place cap_decouple $decouple_x $decouple_y

# output: rsil, rppd and MIM bottom plate up to the bank's top plate spine
rect m1 -14.98 6.3 -14.02 7.93
rect m1 -17.48 6.3 -17.02 7.87
rect m1 -17.48 6.3 -6.5 6.9
stack -6.9 6.4 -6.5 6.8 {via1 via2 via3 via4}
set x1 [expr {-$output_x - $output_w}]
set x2 [expr {-$output_x}]
rect m5 -7.0 6.2 $x2 7.6
rect via5 [expr {$x1 + 0.4}] 6.4 [expr {$x2 - 0.4}] 7.2
rect m6 $x1 5.6 $x2 [expr {$bank_y + $strip_low}]

# first stage node: both rsil and the first MIM bottom plate, down to the link box
rect m1 -32.98 18.3 -4.6 18.8
stack -21.5 18.35 -21.1 18.75 {via1 via2 via3 via4}
rect m5 -21.6 15.8 -21.0 18.8
rect via1 -5.0 18.35 -4.6 18.75
rect m2 -5.0 2.0 -4.6 18.75
rect via2 -5.0 2.0 -4.6 2.4

# second MIM top plate down to the link box
rect m6 -11.9 2.6 -9.9 8.5
rect m5 -12.8 2.6 -9.9 4.0
rect via5 -11.5 2.8 -10.3 3.8
stack -12.8 2.8 -12.4 3.2 {via4 via3}

# link box: pads, the bridge to the vertical axis (BH) and the one to the horizontal axis (BV)
rect m3 -12.8 0.8 -12.4 4.0
rect m3 -12.8 3.6 -7.4 4.0
rect m3 -5.0 0.8 -4.6 2.4
rect m3 -8.2 2.0 -4.6 2.4
rect m4 -16.0 1.0 0 1.4
rect m2 -8.0 0 -7.6 5.0

# first rsil foot and first MIM top plate down to the input box
rect m1 -32.98 5.4 -32.02 6.53
stack -32.7 5.5 -32.3 5.9 {via1 via2}
rect m6 -28.9 2.6 -26.9 8.5
rect m5 -28.9 2.6 -26.9 4.2
rect via5 -28.2 2.7 -27.0 3.9
stack -28.85 3.2 -28.45 3.6 {via4 via3}

# input box: pads, the input bridge to the vertical axis (SIG) and the vcm bridge (VCM)
rect m3 -32.8 2.0 -32.2 6.0
rect m3 -32.8 2.0 -23.4 2.4
rect m3 -28.9 3.2 -23.4 3.6
rect m3 -25.4 3.2 -25.0 5.0
rect m4 -36.0 4.4 0 4.8
rect m2 -24.0 0 -23.6 13.2

# vcm to the bias rppd and up the outer edge to the decoupling MIM
rect m1 -17.48 12.58 -17.02 13.2
rect via1 -17.45 12.8 -17.05 13.2
set x $edge_x
set y $decouple_y
rect m2 $x 12.8 -17.05 13.2
rect m2 $x 12.8 [expr {$x + 0.4}] [expr {$y + 0.6}]
stack $x [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y + 0.6}] {via2 via3 via4}
rect m5 [expr {$x - 0.1}] $y [expr {$x + 1.7}] [expr {$y + 3.4}]
rect via5 [expr {$x + 0.1}] [expr {$y + 1.8}] [expr {$x + 1.5}] [expr {$y + 3.2}]
rect m6 [expr {$x - 0.1}] [expr {$y + 1.6}] [expr {$decouple_x + 0.7}] [expr {$y + 3.4}]

# decoupling MIM bottom plate to the bank's ground spine
rect m1 -4.8 [expr {$bank_y - 1.9}] -4.2 $decouple_y
stack -4.8 [expr {$decouple_y - 0.4}] -4.4 $decouple_y {via1 via2 via3 via4}
save ppf_quadrant

# straight quadrants (I): first node to BH, second MIM to BV, rsil to SIG, first MIM to VCM
load ppf_straight -silent
place ppf_quadrant 0 0
rect via3 -5.0 1.0 -4.6 1.4
rect via2 -8.0 3.6 -7.6 4.0
rect via3 -32.7 4.4 -32.3 4.8
rect via2 -24.0 3.2 -23.6 3.6

# I banks at code 15: bit 4 to the row 0 ground rail, bits 0 to 3 strapped at the top to vcc
set x [expr {$bank_x + [dict get $spine_x 4]}]
stack $x [expr {$bank_y - 1.9}] [expr {$x + 0.4}] [expr {$bank_y - 1.5}] {via1 via2 via3}
set strap_y [expr {$bank_y + 3 * $pitch_y + $top - 2.6}]
set x1 [expr {$bank_x + [dict get $spine_x 0]}]
set x2 [expr {$bank_x + [dict get $spine_x 3] + 0.4}]
rect m3 $x1 $strap_y $x2 [expr {$strap_y + 0.4}]
foreach bit {0 1 2 3} {
    set x [expr {$bank_x + [dict get $spine_x $bit]}]
    rect via3 $x $strap_y [expr {$x + 0.4}] [expr {$strap_y + 0.4}]
}
save ppf_straight

# crossed quadrants (Q): the same wires, with the vias at the other crossings
load ppf_crossed -silent
place ppf_quadrant 0 0
rect via2 -8.0 2.0 -7.6 2.4
rect via3 -12.8 1.0 -12.4 1.4
rect via2 -24.0 2.0 -23.6 2.4
rect via3 -25.4 4.4 -25.0 4.8
save ppf_crossed

# core: I+ upper left, Q- upper right, I- lower right, Q+ lower left
load caequad_ppf -silent
place ppf_straight 0 0
place ppf_crossed 0 0 h
place ppf_straight 0 0 180
place ppf_crossed 0 0 v

# LSB units, each in its quadrant's bank: orientation, x and y signs, slot column
foreach quadrant {{0 1 1 6} {h -1 1 6} {180 -1 -1 6} {v 1 -1 6}} {
    lassign $quadrant orient sign_x sign_y column
    set x [expr {$bank_x + $column * $pitch_x}]
    set y [expr {$bank_y + 3 * $pitch_y}]
    place ppf_unit [expr {$sign_x * $x}] [expr {$sign_y * $y}] $orient
    set x1 [expr {$sign_x * ($x + $strip_pitch)}]
    set x2 [expr {$sign_x * ($x + $strip_pitch + 0.3)}]
    set y1 [expr {$sign_y * ($y - 4.0)}]
    set y2 [expr {$sign_y * ($y - 3.6)}]
    rect via2 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# vcm across the centre
rect via1 -24.0 -0.2 -23.6 0.2
rect via1 23.6 -0.2 24.0 0.2
rect m1 -24.0 -0.2 24.0 0.2

# shield on the axis, tied to the ground spines at the first and last bank rows
set half [expr {$shield_w / 2}]
set shield_top [expr {$bank_y + 3 * $pitch_y + $top}]
rect m6 -$half 5.0 $half $shield_top
rect m6 -$half -$shield_top $half -5.0
foreach sign {1 -1} {
    foreach row {0 3} {
        set y [expr {$sign * ($bank_y + $row * $pitch_y - 1.7)}]
        rect m1 -4.8 [expr {$y - 0.2}] 4.8 [expr {$y + 0.2}]
        stack -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] {via1 via2 via3 via4}
        rect m5 -0.6 [expr {$y - 0.6}] 0.6 [expr {$y + 0.6}]
        rect via5 -0.4 [expr {$y - 0.4}] 0.4 [expr {$y + 0.4}]
    }
}

# ports on metal, each at its place in all four quadrants as needed
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
pin in_p metal4 -0.5 4.4 0.5 4.8
pin in_n metal4 -0.5 -4.8 0.5 -4.4
pin vcm metal1 -1.0 -0.2 1.0 0.2
set x1 [expr {$output_x + $output_w}]
set x2 $output_x
pin i_p metal6 -$x1 10.0 -$x2 12.0
pin q_n metal6 $x2 10.0 $x1 12.0
pin i_n metal6 $x2 -12.0 $x1 -10.0
pin q_p metal6 -$x1 -12.0 -$x2 -10.0
pin gnd metal1 -4.8 30.0 -4.2 31.0
pin gnd metal1 4.2 30.0 4.8 31.0
pin gnd metal1 4.2 -31.0 4.8 -30.0
pin gnd metal1 -4.8 -31.0 -4.2 -30.0
set top_y [expr {$bank_y + 3 * $pitch_y + $top - 1.0}]
set x [expr {$bank_x + [dict get $spine_x 0]}]
pin vcc metal4 $x [expr {$top_y - 1.0}] [expr {$x + 0.4}] $top_y
pin vcc metal4 [expr {-$x - 0.4}] [expr {1.0 - $top_y}] [expr {-$x}] [expr {-$top_y}]
foreach {bit x} $spine_x {
    set x [expr {$bank_x + $x}]
    pin code$bit metal4 [expr {-$x - 0.4}] [expr {$top_y - 1.0}] [expr {-$x}] $top_y
    pin code$bit metal4 $x [expr {1.0 - $top_y}] [expr {$x + 0.4}] [expr {-$top_y}]
}
save caequad_ppf
gds write caequad_ppf.gds
quit -noprompt
