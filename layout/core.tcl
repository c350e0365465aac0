# Lory-split core layout

# Device table: leaf, schematic name, type, total width and length (um), fingers, drain, gate, source
set devices {
    stage1  XM1    nmos  14    0.25 8   trimn   inp     tail
    stage1  XM2    nmos  14    0.25 8   trimp   inn     tail
    stage1  XMtc   nmos  60.5  0.5  11  tail    vbtc    tx
    stage1  XMt    nmos  121   2    22  tx      vbt     vss
    stage1  XMLfp  pmos  47    1    5   trimp   vbp     vdd
    stage1  XMLcp  pmos  18    1    2   trimp   vload1  vdd
    stage1  XMCp   pmos  11    0.3  2   out1p   vbpc    trimp
    stage1  XMLfn  pmos  47    1    5   trimn   vbp     vdd
    stage1  XMLcn  pmos  18    1    2   trimn   vload1  vdd
    stage1  XMCn   pmos  11    0.3  2   out1n   vbpc    trimn
    stage1  XMNcp  nmos  5     1    1   out1p   vbnc    np
    stage1  XMNp   nmos  10    2    2   np      vbn     vss
    stage1  XMNcn  nmos  5     1    1   out1n   vbnc    nn
    stage1  XMNn   nmos  10    2    2   nn      vbn     vss
    stage1  XMDp1  pmos  0.3   4.8  1   out1p   out1p   vdd
    stage1  XMDp2  pmos  0.3   4.8  1   out1p   out1p   vdd
    stage1  XMDp3  pmos  0.3   4.8  1   out1p   out1p   vdd
    stage1  XMDp4  pmos  0.3   4.8  1   out1p   out1p   vdd
    stage1  XMXp1  pmos  0.3   4.8  1   out1p   out1n   vdd
    stage1  XMXp2  pmos  0.3   4.8  1   out1p   out1n   vdd
    stage1  XMXp3  pmos  0.3   4.8  1   out1p   out1n   vdd
    stage1  XMDn1  pmos  0.3   4.8  1   out1n   out1n   vdd
    stage1  XMDn2  pmos  0.3   4.8  1   out1n   out1n   vdd
    stage1  XMDn3  pmos  0.3   4.8  1   out1n   out1n   vdd
    stage1  XMDn4  pmos  0.3   4.8  1   out1n   out1n   vdd
    stage1  XMXn1  pmos  0.3   4.8  1   out1n   out1p   vdd
    stage1  XMXn2  pmos  0.3   4.8  1   out1n   out1p   vdd
    stage1  XMXn3  pmos  0.3   4.8  1   out1n   out1p   vdd
    cmfb1   XMt    pmos  64    1    8   t1      vbpt    vdd
    cmfb1   XMSa   pmos  30    0.5  6   s       out1p   t1
    cmfb1   XMSb   pmos  30    0.5  6   s       out1n   t1
    cmfb1   XMR    pmos  60    0.5  12  r       vrep    t1
    cmfb1   XMDs   nmos  12    1.5  3   s       s       vss
    cmfb1   XMDr   nmos  12    1.5  3   r       r       vss
    cmfb1   XMNm   nmos  12    1.5  3   vcmfb1  s       vss
    cmfb1   XMPdc  pmos  16    0.5  4   vcmfb1  vbpc    pz
    cmfb1   XMPd   pmos  16    1    4   pz      vcmfb1  vdd
    trimdac XMU0   pmos  2.5   2.5  1   u0      vbdac   vdd
    trimdac XMSP0  pmos  0.5   0.13 1   trimp   trimb0  u0
    trimdac XMSN0  pmos  0.5   0.13 1   trimn   trim0   u0
    trimdac XMIP0  pmos  1     0.13 1   trimb0  trim0   vdd
    trimdac XMIN0  nmos  0.5   0.13 1   trimb0  trim0   vss
    trimdac XMU1   pmos  5     2.5  2   u1      vbdac   vdd
    trimdac XMSP1  pmos  1     0.13 2   trimp   trimb1  u1
    trimdac XMSN1  pmos  1     0.13 2   trimn   trim1   u1
    trimdac XMIP1  pmos  1     0.13 1   trimb1  trim1   vdd
    trimdac XMIN1  nmos  0.5   0.13 1   trimb1  trim1   vss
    trimdac XMU2   pmos  10    2.5  4   u2      vbdac   vdd
    trimdac XMSP2  pmos  2     0.13 4   trimp   trimb2  u2
    trimdac XMSN2  pmos  2     0.13 4   trimn   trim2   u2
    trimdac XMIP2  pmos  1     0.13 1   trimb2  trim2   vdd
    trimdac XMIN2  nmos  0.5   0.13 1   trimb2  trim2   vss
    trimdac XMU3   pmos  20    2.5  8   u3      vbdac   vdd
    trimdac XMSP3  pmos  4     0.13 8   trimp   trimb3  u3
    trimdac XMSN3  pmos  4     0.13 8   trimn   trim3   u3
    trimdac XMIP3  pmos  1     0.13 1   trimb3  trim3   vdd
    trimdac XMIN3  nmos  0.5   0.13 1   trimb3  trim3   vss
    trimdac XMU4   pmos  40    2.5  16  u4      vbdac   vdd
    trimdac XMSP4  pmos  8     0.13 16  trimp   trimb4  u4
    trimdac XMSN4  pmos  8     0.13 16  trimn   trim4   u4
    trimdac XMIP4  pmos  1     0.13 1   trimb4  trim4   vdd
    trimdac XMIN4  nmos  0.5   0.13 1   trimb4  trim4   vss
    trimdac XMUF   pmos  2.5   2.5  1   uf      vbdac   vdd
    trimdac XMSF   pmos  0.5   0.13 1   trimn   vss     uf
    trimdac XMUQ   pmos  40    2.5  16  q       vbdac   vdd
    trimdac XMQd   nmos  2     4    1   q       q       vss
    trimdac XMQp   nmos  2     4    1   trimp   q       vss
    trimdac XMQn   nmos  2     4    1   trimn   q       vss
}

set ports {vdd vss inp inn out1p out1n vbn vbnc vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vload1
    trim4 trim3 trim2 trim1 trim0}

# Wire widths and spaces (um)
set track_width 0.3
set wide_width 0.6
set wide_nets {inp inn out1p out1n}
set power_width 0.5
set spine_power_width 1.0
set metal_space 0.3
set unit_gap 0.7
set channel_margin 0.35
set tie_width 0.6

# Keep the two sides of each differential pair apart, so they couple little
set partner {inp inn inn inp out1p out1n out1n out1p}
set pair_space 3.0
set pair_track_space 1.0

# Stop on the first error, since Magic would go on with the next command
if {[catch {

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "core.tcl: $message"
    exit 1
}

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc spine_width {net} {
    global spine_power_width
    if {$net in {vdd vss}} {return $spine_power_width}
    return [net_width $net]
}

proc net_width {net} {
    global track_width wide_width wide_nets power_width
    if {$net in {vdd vss}} {return $power_width}
    if {$net in $wide_nets} {return $wide_width}
    return $track_width
}

# Read the device table
foreach {leaf name type width length fingers drain gate source} $devices {
    set key $leaf.$name
    if {$type ni {nmos pmos}} {fail "$key is of no known type $type"}
    if {$width <= 0 || $length <= 0 || $fingers < 1} {fail "bad size for $key"}
    set finger [expr {round($width / double($fingers) / 0.01) * 0.01}]
    if {abs($finger * $fingers - $width) > 0.005 * $width} {fail "$key: $width um in $fingers fingers is off the 10 nm grid"}
    set device($key) [list $finger $length $fingers $drain $gate $source $type]
}

proc model {key} {
    global device
    return sg13_lv_[lindex $device($key) 6]
}

# Split a device into units of nearly equal finger counts
proc split_units {key count} {
    global device
    lassign $device($key) finger length fingers drain gate source
    set count [expr {min($count, $fingers)}]
    set specs {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {$fingers / $count + ($index < $fingers % $count ? 1 : 0)}]
        lappend specs [list [model $key] $finger $length $share $source $drain $gate]
    }
    return $specs
}

proc unit {key} {
    return [lindex [split_units $key 1] 0]
}

# Dummy copy of a unit with every terminal on one rail
proc dummy {spec rail} {
    lassign $spec model finger length fingers
    return [list $model $finger $length $fingers $rail $rail $rail]
}

# Generate each device cell once
proc cell_for {model finger length fingers} {
    global cells
    set key "$model $finger $length $fingers"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$model generated w $finger l $length nf $fingers \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        set cells($key) [instance list celldef generated]

        # Check the finger pitch that the rows assume against the generated cell
        lassign [box values] x1 y1 x2 y2
        set expected [expr {$fingers * [pitch $length] + 0.3 + ($model eq "sg13_lv_pmos" ? 0.62 : 0.0)}]
        if {abs($x2 - $x1 - $expected) > 0.01} {
            fail "$model w $finger l $length nf $fingers is [expr {$x2 - $x1}] um wide, not $expected"
        }
        select cell generated
        delete
    }
    return $cells($key)
}

proc pitch {length} {
    return [expr {$length + 0.38}]
}

# Place a row of units with their source and drain channel below and gate channel above
proc row {name y specs} {
    global channel_margin unit_gap right column column_x column_right
    set x $column_x
    set strips {}
    set gates {}
    set placed {}
    set height 0.0

    # Measure the units
    foreach spec $specs {
        lassign $spec model finger length fingers outer inner gate
        set half [expr {$fingers * [pitch $length] / 2.0 + 0.15}]
        set centre [expr {$x + $half}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set net [expr {$index % 2 ? $inner : $outer}]
            lappend strips [list [expr {$centre + ($index - $fingers / 2.0) * [pitch $length]}] $net]
        }
        for {set index 0} {$index < $fingers} {incr index} {
            lappend gates [list [expr {$centre + ($index + 0.5 - $fingers / 2.0) * [pitch $length]}] \
                $gate $finger]
        }
        lappend placed [list $centre $spec]
        set height [expr {max($height, $finger)}]
        set x [expr {$x + 2 * $half + $unit_gap}]
    }
    set end [expr {$x - $unit_gap}]
    set right [expr {max($right, $end)}]
    dict set column_right $column [expr {max([dict get $column_right $column], $right)}]

    # Source and drain channel
    set sd_nets {}
    foreach strip $strips {
        set net [lindex $strip 1]
        if {$net ni $sd_nets} {lappend sd_nets $net}
    }
    set track_y [channel $name.sd $y $sd_nets]
    set base [expr {$y + [channel_height $sd_nets] + $channel_margin}]

    # Devices, with the diffusion bottom on the base line
    foreach item $placed {
        lassign $item centre spec
        lassign $spec model finger length fingers
        set cell [cell_for $model $finger $length $fingers]
        box position [um $centre] [um [expr {$base + $finger / 2.0 + 0.095}]]
        getcell $cell child 0 0
    }

    # Strip stubs down to their tracks
    foreach strip $strips {
        lassign $strip x net
        set target [dict get $track_y $net]
        rect metal1 [expr {$x - 0.13}] [expr {$target - 0.15}] [expr {$x + 0.13}] [expr {$base + 0.2}]
        via1_at $x $target
        extend $name.sd $net $x
    }

    # Gate stubs up to the gate channel
    set gate_nets {}
    foreach gate $gates {
        set net [lindex $gate 1]
        if {$net ni $gate_nets} {lappend gate_nets $net}
    }
    set pads [expr {$base + $height + 0.30}]
    set gate_y [channel $name.gate [expr {$pads - 0.1}] $gate_nets]
    foreach gate $gates {
        lassign $gate x net finger
        set target [dict get $gate_y $net]
        rect metal1 [expr {$x - 0.13}] [expr {$base + $finger + 0.16}] [expr {$x + 0.13}] \
            [expr {$target + 0.15}]
        via1_at $x $target
        extend $name.gate $net $x
    }
    set top [expr {$pads - 0.1 + [channel_height $gate_nets]}]
    puts [format "core: row %-10s %2d units, %2d + %2d tracks, x %6.2f to %6.2f um, y %6.2f to %6.2f um" $name \
        [llength $specs] [llength $sd_nets] [llength $gate_nets] $column_x $end $y $top]
    return $top
}

proc channel_height {nets} {
    global channel_margin
    set height [expr {2 * $channel_margin}]
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set height [expr {$height + [track_space $previous $net]}]
        }
        set height [expr {$height + [net_width $net]}]
        set previous $net
    }
    return $height
}

# Tracks of the two sides of a pair lie farther apart
proc track_space {first second} {
    global metal_space partner pair_track_space
    if {[dict exists $partner $first] && [dict get $partner $first] eq $second} {
        return $pair_track_space
    }
    return $metal_space
}

# Stack tracks from y upwards, returning the centre of each net's track
proc channel {name y nets} {
    global channel_margin tracks column
    set centres {}
    set edge [expr {$y + $channel_margin}]
    set previous ""
    foreach net $nets {
        set width [net_width $net]
        if {$previous ne ""} {
            set edge [expr {$edge + [track_space $previous $net]}]
        }
        set previous $net
        set centre [expr {$edge + $width / 2.0}]
        dict set centres $net $centre
        dict set tracks $name.$net [list $net $centre $width 1e9 -1e9 $column]
        set edge [expr {$centre + $width / 2.0}]
    }
    return $centres
}

proc extend {channel net x} {
    global tracks
    lassign [dict get $tracks $channel.$net] net centre width low high owner
    dict set tracks $channel.$net [list $net $centre $width [expr {min($low, $x)}] [expr {max($high, $x)}] $owner]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Horizontal tie strip, joined to the spine of its net once the spines are placed
proc tie {kind net x1 x2 y} {
    global tie_width jumpers column
    set half [expr {$tie_width / 2.0}]
    if {$kind eq "ntap"} {
        rect nsd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect nsc [expr {$x1 + 0.15}] [expr {$y - 0.16}] [expr {$x2 - 0.15}] [expr {$y + 0.16}]
    } else {
        rect psd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect psc [expr {$x1 + 0.15}] [expr {$y - 0.16}] [expr {$x2 - 0.15}] [expr {$y + 0.16}]
    }
    lappend jumpers [list $net $x1 $x2 $y $column]
}

# Substrate-tie ring around the NMOS rows, with a bar between each two rows
proc ptap_ring {x1 x2 bars} {
    global tie_width
    set half [expr {$tie_width / 2.0}]
    foreach y $bars {
        tie ptap vss [expr {$x1 - $half}] [expr {$x2 + $half}] $y
    }
    set y1 [lindex $bars 0]
    set y2 [lindex $bars end]
    rect psd [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    rect psc [expr {$x1 - 0.16}] [expr {$y1 + 0.15}] [expr {$x1 + 0.16}] [expr {$y2 - 0.15}]
    rect psd [expr {$x2 - $half}] $y1 [expr {$x2 + $half}] $y2
    rect psc [expr {$x2 - 0.16}] [expr {$y1 + 0.15}] [expr {$x2 + 0.16}] [expr {$y2 - 0.15}]
}

# Rows in one n-well on a net, with a tie strip below and above each row
proc well {net bottom rows} {
    global right column_x
    set right $column_x
    set y [expr {$bottom + 0.8}]
    set strips {}
    foreach {name specs} $rows {
        lappend strips $y
        set y [expr {[row $name [expr {$y + 0.3}] $specs] + 0.3}]
    }
    lappend strips $y
    foreach strip $strips {
        tie ntap $net [expr {$column_x - 1.2}] [expr {$right + 1.2}] $strip
    }
    set top [expr {$y + 0.8}]
    rect nwell [expr {$column_x - 2.1}] $bottom [expr {$right + 2.1}] $top
    return $top
}

# NMOS rows inside their substrate ties
proc nmos_region {bottom rows} {
    global right column_x
    set right $column_x
    set y $bottom
    set bars {}
    foreach {name specs} $rows {
        lappend bars $y
        set y [expr {[row $name [expr {$y + 0.3}] $specs] + 0.3}]
    }
    lappend bars $y

    # Substrate ties
    ptap_ring [expr {$column_x - 1.5}] [expr {$right + 1.5}] $bars
    return $y
}

# Start the cell
drc off
snap internal
units microns
load core
set tracks {}
set jumpers {}
set column_right {}

proc interleave {first second} {
    set result {}
    foreach a $first b $second {
        lappend result {*}[expr {$a eq "" ? "" : [list $a]}] {*}[expr {$b eq "" ? "" : [list $b]}]
    }
    return $result
}

# Units of the tail, the input cross-quad and the sinks
set in1 [split_units stage1.XM1 4]
set in2 [split_units stage1.XM2 4]
if {[llength $in1] < 4 || [llength $in2] < 4} {fail "the input cross-quad needs four fingers of each device"}
set edge [dummy [lindex $in1 0] vss]
set tail [split_units stage1.XMt 2]
set tail_rows [list tail [list [lindex $tail 0] [unit stage1.XMtc] [lindex $tail 1]]]
set pair_rows {}
lappend pair_rows pair_a [list $edge [lindex $in1 0] [lindex $in2 0] [lindex $in2 1] [lindex $in1 1] $edge]
lappend pair_rows pair_b [list $edge [lindex $in2 2] [lindex $in1 2] [lindex $in1 3] [lindex $in2 3] $edge]
lappend pair_rows sinks [list [unit stage1.XMNcp] [unit stage1.XMNp] [unit stage1.XMNn] [unit stage1.XMNcn] \
    [unit cmfb1.XMDs] [unit cmfb1.XMNm] [unit cmfb1.XMDr] [unit trimdac.XMIN0] [unit trimdac.XMIN1] \
    [unit trimdac.XMIN2] [unit trimdac.XMIN3] [unit trimdac.XMIN4] [unit trimdac.XMQp] [unit trimdac.XMQd] \
    [unit trimdac.XMQn]]

# Loads and cascodes interdigitated by side with the cmfb1 mirror, and the common-mode load
set load_rows {}
lappend load_rows loads [concat \
    [interleave [split_units stage1.XMLfp 5] [split_units stage1.XMLfn 5]] \
    [interleave [split_units stage1.XMLcp 2] [split_units stage1.XMLcn 2]] \
    [interleave [split_units stage1.XMCp 4] [split_units stage1.XMCn 4]] \
    [list [unit cmfb1.XMt] [unit cmfb1.XMPd] [unit cmfb1.XMPdc] [unit trimdac.XMSF]]]
foreach side {p n} {
    lappend load_rows cm_$side [list [unit stage1.XMD${side}1] [unit stage1.XMX${side}1] \
        [unit stage1.XMD${side}2] [unit stage1.XMX${side}2] [unit stage1.XMD${side}3] \
        [unit stage1.XMX${side}3] [unit stage1.XMD${side}4]]
}

# cmfb1 split pair and reference
set split_a [split_units cmfb1.XMSa 3]
set split_b [split_units cmfb1.XMSb 3]
set reference [split_units cmfb1.XMR 6]
set specs {}
foreach code {R A R B R A B R B R A R} {
    switch $code {
        A {set list split_a}
        B {set list split_b}
        R {set list reference}
    }
    lappend specs [lindex [set $list] 0]
    set $list [lrange [set $list] 1 end]
}
set split_rows [list split $specs]

# DAC switches and inverters by bit, in two rows of about equal width
set switch_rows {}
foreach {name bits} {switches_a {4 0} switches_b {3 2 1}} {
    set specs {}
    foreach bit $bits {
        lappend specs [unit trimdac.XMSP$bit] [unit trimdac.XMSN$bit] [unit trimdac.XMIP$bit]
    }
    lappend switch_rows $name $specs
}

# DAC array: bits by digit, F the fixed unit, Q the copy of the common part, D a dummy
set dac_map {
    DDDDDDDDDDDDDDDDDD
    D4342434104342434D
    DQQQQQQQQQQQQQQQQD
    D4342434F14342434D
    DDDDDDDDDDDDDDDDDD
}
foreach bit {0 1 2 3 4} {
    set fingers [lindex $device(trimdac.XMU$bit) 2]
    set pool($bit) [split_units trimdac.XMU$bit $fingers]
}
set pool(F) [split_units trimdac.XMUF [lindex $device(trimdac.XMUF) 2]]
set pool(Q) [split_units trimdac.XMUQ [lindex $device(trimdac.XMUQ) 2]]
set spare [dummy [lindex $pool(0) 0] vdd]
set dac_rows {}
set index 0
foreach line $dac_map {
    set specs {}
    foreach code [split $line ""] {
        if {$code eq "D"} {
            lappend specs $spare
            continue
        }
        if {[llength $pool($code)] == 0} {fail "DAC map holds more units of $code than the device has"}
        lappend specs [lindex $pool($code) 0]
        set pool($code) [lrange $pool($code) 1 end]
    }
    lappend dac_rows dac$index $specs
    incr index
}
foreach code [array names pool] {
    if {[llength $pool($code)] > 0} {fail "DAC map leaves [llength $pool($code)] units of $code out"}
}

# Wide column: tail, loads and common-mode load, DAC array
set column a
set column_x 0.0
dict set column_right a 0.0
set top [nmos_region 0.9 $tail_rows]
set top [well vdd [expr {$top + 1.8}] $load_rows]
set top [well vdd [expr {$top + 3.0}] $dac_rows]

# Narrow column: input cross-quad and sinks, split pair in its own n-well on t1, switches
set column b
set column_x [expr {[dict get $column_right a] + 6.5}]
dict set column_right b $column_x
set top [nmos_region 0.9 $pair_rows]
set top [well t1 [expr {$top + 1.8}] $split_rows]
set top [well vdd [expr {$top + 3.0}] $switch_rows]

# Collect the points that each net must join in each column
set points {}
dict for {name track} $tracks {
    lassign $track net centre width low high owner
    dict lappend points $owner/$net $centre
}
foreach jumper $jumpers {
    lassign $jumper net x1 x2 y owner
    dict lappend points $owner/$net $y
}

# Metal4 straps for the nets in both columns, each at a height of its own
proc span {values} {
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}
set straps {}
set strap_list {}
foreach net [lsort [dict keys $points]] {
    if {![string match a/* $net]} continue
    set net [string range $net 2 end]
    if {![dict exists $points b/$net]} continue
    lassign [span [dict get $points a/$net]] a_low a_high
    lassign [span [dict get $points b/$net]] b_low b_high
    set low [expr {max($a_low, $b_low)}]
    set high [expr {min($a_high, $b_high)}]
    set preferred [expr {($low + $high) / 2.0}]
    lappend strap_list [list $net $preferred]
}
set strap_top [expr {max([lindex [span [concat {*}[dict values $points]]] 1], 0.0)}]
foreach item $strap_list {
    lassign $item net preferred
    set half [expr {[spine_width $net] / 2.0}]
    set best {}
    for {set y 1.5} {$y <= $strap_top} {set y [expr {$y + 0.1}]} {
        set free 1
        dict for {other other_y} $straps {
            set space $metal_space
            if {[dict exists $partner $net] && [dict get $partner $net] eq $other} {
                set space $pair_space
            }
            if {abs($y - $other_y) < $half + [spine_width $other] / 2.0 + $space} {
                set free 0
                break
            }
        }
        if {$free && ($best eq "" || abs($y - $preferred) < abs($best - $preferred))} {
            set best $y
        }
    }
    if {$best eq ""} {fail "no room for the $net strap"}
    set best [expr {round($best / 0.005) * 0.005}]
    dict set straps $net $best
    dict lappend points a/$net $best
    dict lappend points b/$net $best
}

# Spines for nets on more than one track in a column, and for the rails
set spine_nets {}
foreach key [lsort [dict keys $points]] {
    set net [string range $key 2 end]
    if {[llength [dict get $points $key]] > 1 || $net in {vdd vss}} {
        lappend spine_nets $key
    }
}

# Place each spine over its column's rows, as near the middle of its tracks as the
# spines already placed allow; wide and power spines go first, then the longest
set order {}
foreach key $spine_nets {
    lassign [split $key /] owner net
    lassign [span [dict get $points $key]] low high
    set sum 0.0
    set count 0
    dict for {name track} $tracks {
        lassign $track track_net centre width track_low track_high track_owner
        if {$track_net eq $net && $track_owner eq $owner} {
            set sum [expr {$sum + ($track_low + $track_high) / 2.0}]
            incr count
        }
    }
    set first [expr {$owner eq "a" ? 0.0 : [dict get $column_right a] + 6.5}]
    set preferred [expr {$count ? $sum / $count : ($first + [dict get $column_right $owner]) / 2.0}]
    set rank [expr {$net in $wide_nets || $net in {vdd vss} ? 1e6 : $high - $low}]
    lappend order [list $key $preferred [expr {$low - 0.3}] [expr {$high + 0.3}] $rank $first]
}
set placed {}
foreach item [lsort -real -decreasing -index 4 $order] {
    lassign $item key preferred bottom top rank first
    lassign [split $key /] owner net
    set half [expr {[spine_width $net] / 2.0}]
    set best {}
    set last [expr {[dict get $column_right $owner] - 0.2 - $half}]
    for {set x [expr {$first + 0.2 + $half}]} {$x <= $last} {set x [expr {$x + 0.1}]} {
        set free 1
        foreach other $placed {
            lassign $other other_net other_x other_half other_bottom other_top
            set space $metal_space
            if {[dict exists $partner $net] && [dict get $partner $net] eq $other_net} {
                set space $pair_space
            }
            if {abs($x - $other_x) < $half + $other_half + $space &&
                    $bottom < $other_top + 0.4 && $other_bottom < $top + 0.4} {
                set free 0
                break
            }
        }
        if {$free && ($best eq "" || abs($x - $preferred) < abs($best - $preferred))} {
            set best $x
        }
    }
    if {$best eq ""} {fail "no room for the $net spine in column $owner"}
    set spine($key) [expr {round($best / 0.005) * 0.005}]
    lappend placed [list $net $spine($key) $half $bottom $top]
}

# Draw the tracks, each reaching its spine
dict for {name track} $tracks {
    lassign $track net centre width low high owner
    if {[info exists spine($owner/$net)]} {
        set x $spine($owner/$net)
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        via2_at $x $centre
    }
    set low [expr {$low - 0.15}]
    set high [expr {max($high + 0.15, $low + 1.0)}]
    rect metal2 $low [expr {$centre - $width / 2.0}] $high [expr {$centre + $width / 2.0}]
}

# Drop each tie strip onto its spine, stretching the strip's metal where the spine lies beyond it
foreach jumper $jumpers {
    lassign $jumper net x1 x2 y owner
    set x $spine($owner/$net)
    if {$x < $x1 + 0.5 || $x > $x2 - 0.5} {
        rect metal1 [expr {min($x - 0.2, $x1 + 0.2)}] [expr {$y - 0.16}] [expr {max($x + 0.2, $x2 - 0.2)}] \
            [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1_at $x $y
    via2_at $x $y
}

# Draw the spines
foreach key $spine_nets {
    lassign [split $key /] owner net
    lassign [span [dict get $points $key]] low high
    set half [expr {[spine_width $net] / 2.0}]
    rect metal3 [expr {$spine($key) - $half}] [expr {$low - 0.3}] [expr {$spine($key) + $half}] \
        [expr {$high + 0.3}]
}

# Draw the straps between the columns
dict for {net y} $straps {
    set half [expr {[spine_width $net] / 2.0}]
    set from $spine(a/$net)
    set to $spine(b/$net)
    rect metal4 [expr {$from - 0.15}] [expr {$y - $half}] [expr {$to + 0.15}] [expr {$y + $half}]
    rect via3 [expr {$from - 0.15}] [expr {$y - 0.15}] [expr {$from + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$to - 0.15}] [expr {$y - 0.15}] [expr {$to + 0.15}] [expr {$y + 0.15}]
}

# Label every port on a spine or else on its track
set number 0
foreach net $ports {
    incr number
    set found 0
    foreach owner {a b} {
        if {!$found && [info exists spine($owner/$net)]} {
            lassign [span [dict get $points $owner/$net]] low high
            set x $spine($owner/$net)
            set y [expr {($low + $high) / 2.0}]
            box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
            label $net center metal3
            set found 1
        }
    }
    dict for {name track} $tracks {
        lassign $track track_net centre width low high owner
        if {$track_net eq $net && !$found} {
            box values [um [expr {$low - 0.1}]] [um [expr {$centre - 0.1}]] \
                [um [expr {$low + 0.1}]] [um [expr {$centre + 0.1}]]
            label $net center metal2
            set found 1
        }
    }
    if {!$found} {fail "port $net has no wire"}
    port make $number
}

# Write the layout
puts "core: columns of [format %.1f [dict get $column_right a]] and [format %.1f [expr {[dict get $column_right b] - [dict get $column_right a] - 6.5}]] um, [llength $spine_nets] spines, [dict size $straps] straps"
file mkdir $root/build/layout
select top cell
gds write $root/build/layout/core.gds
puts "core: wrote build/layout/core.gds"

} message]} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
