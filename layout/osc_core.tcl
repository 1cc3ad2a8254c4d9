snap internal
set output build/layout/osc_core.gds
file mkdir [file dirname $output]
load osc_core -force

# UNITS AND PAINT
proc grid {value} {
    return [expr {int(round($value / 0.005))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 gets its 0.085 um metal1 end caps along y, where the stubs run.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal4 $x $y 0.46
    square via3 $x $y 0.32
}

# DEVICE KINDS
# model, diffusion centre above the cell origin, gate contact below the
# diffusion (far and near edge), guard ring to cell edge, spacing in a row
set kinds {
    n  {sky130_fd_pr__nfet_01v8 0.155 0.39 0.16 0.125 0.1}
    nl {sky130_fd_pr__nfet_01v8_lvt 0.155 0.39 0.16 0.125 0.1}
    p  {sky130_fd_pr__pfet_01v8 0.18 0.435 0.205 0.18 0.0}
    ph {sky130_fd_pr__pfet_01v8_hvt 0.18 0.435 0.205 0.18 0.0}
    pl {sky130_fd_pr__pfet_01v8_lvt 0.18 0.435 0.205 0.18 0.0}
}

# Devices whose kind differs from their row's, with the same outline
set ownkind {xmxap pl}

proc devicekind {name kind} {
    global ownkind
    if {[dict exists $ownkind $name]} {return [dict get $ownkind $name]}
    return $kind
}

# DEVICE ROWS
# name w l left gate right, from the top row down. Side B is drawn from the
# core and comparator groups of side A.
set rows {
    ph {
        centre {
            xmc2p 0.84 0.15 VDD ck1 CLK
            xmc1p 0.42 0.15 VDD n1b ck1
            xmo1p 0.42 0.15 VDD n1 n1b
            xml1p3 0.42 0.15 VDD PDB n1
            xml1p1 0.42 0.15 VDD san n1
            xml1p2 0.42 0.15 VDD n2 n1
            xml2p2 0.42 0.15 n2 n1 VDD
            xml2p1 0.42 0.15 n2 sbn VDD
            xmo2p 0.42 0.15 n2b n2 VDD
        }
        core {
            xmiap 0.42 0.15 san qa VDD
            xmgap1 0.84 0.15 ga n1b VDD
            xmgap2 0.84 0.15 VDD PDB ga
            xmrap1 0.84 0.15 ra n2 VDD
            xmrap2 0.84 0.15 VDD PDB ra
            xmnap1 0.84 0.15 xa ga nax
            xmnap2 0.84 0.15 nax eb VDD
            xmeap1 0.42 0.15 VDD xa ean
            xmeap2 0.42 0.15 ea ean VDD
        }
        comp {
            xm11 0.84 0.15 VDD o3a qa
        }
    }
    p {
        centre {}
        core {
            xmsa 2 0.15 ICHG ga ca
            xmxap 4 0.35 ca ean VOSC
        }
        comp {
            xm9 0.42 0.15 VDD o2a o3a
            xm5 1 0.35 o2a o1a VDD
            xm4 0.5 0.35 VDD dna o1a
            xm3 0.5 0.35 dna dna VDD
            xmc1 0.42 0.15 VDD PDB dna
            xmc2 0.42 0.15 o1a PDB VDD
            xmc3 0.42 0.15 VDD PDB tsa
        }
    }
    n {
        centre {
            xmpv 0.42 0.5 VOSC PD VSS
            xmc2n 0.42 0.15 VSS ck1 CLK
            xmc1n 0.42 0.15 VSS n1b ck1
            xmo1n 0.42 0.15 VSS n1 n1b
            xml1n3 0.42 0.15 VSS PDB l1y
            xml1n2 0.42 0.15 l1y n2 l1x
            xml1n1 0.42 0.15 l1x san n1
            xml2n1 0.42 0.15 n2 sbn l2x
            xml2n2 0.42 0.15 l2x n1 VSS
            xmo2n 0.42 0.15 n2b n2 VSS
            xmpi 0.42 0.5 VSS PD ICHG
        }
        core {
            xmian 0.42 0.15 san qa VSS
            xmgan1 0.84 0.15 ga n1b gax
            xmgan2 0.84 0.15 gax PDB VSS
            xmran1 0.84 0.15 ra n2 rax
            xmran2 0.84 0.15 rax PDB VSS
            xmnan1 0.42 0.15 VSS ga xa
            xmnan2 0.42 0.15 xa eb VSS
            xmean1 0.42 0.15 VSS xa ean
            xmean2 0.42 0.15 ea ean VSS
            xmxan 2 0.15 VOSC ea ca
            xmra 1 0.5 ca ra VSS
        }
        comp {
            xm12 0.42 0.15 VSS o3a qa
            xm10 0.42 0.15 o3a o2a VSS
            xmc4 0.42 0.15 VSS PD o2a
        }
    }
    n {
        centre {}
        core {}
        comp {
            xmc5 0.42 0.15 VSS PD tca
            xmt1 1 8 VSS IB tca
            xmt0 1 0.15 tca PDB tsa
            xm6 0.5 0.15 sca PDB o2a
            xm7 1 8 VSS IB sca
            xmc6 0.42 0.15 sca PD VSS
        }
    }
    nl {
        centre {}
        core {}
        comp {
            xm1a 2 0.25 dna VC tsa
            xm2a 2 0.25 tsa ca o1a
        }
    }
    nl {
        centre {}
        core {}
        comp {
            xm2b 2 0.25 o1a ca tsa
            xm1b 2 0.25 tsa VC dna
        }
    }
}

# Side B is side A mirrored about x = 0 with these nets swapped.
set swaps {ca cb ga gb ra rb qa qb san sbn xa xb nax nbx ea eb ean ebn gax gbx rax rbx
    n1 n2 n1b n2b dna dnb o1a o1b tsa tsb tca tcb o2a o2b sca scb o3a o3b}
array set mirror {}
foreach {a b} $swaps {
    set mirror($a) $b
    set mirror($b) $a
}

proc mirrored {net} {
    global mirror
    if {[info exists mirror($net)]} {return $mirror($net)}
    return $net
}

# DEVICE GEOMETRY
# Offsets come from the generators with topc 0 and botc 1, so each gate has
# its contact below the device and the source and drain leave upwards.
proc geometry {kind w l} {
    global kinds
    lassign [dict get $kinds $kind] model centre gatelow gatehigh outer gap
    set ringx [expr {$l / 2.0 + 0.8}]
    set ringy [expr {$centre + $w / 2.0 + 0.56}]
    return [dict create model $model \
        halfwidth [expr {$ringx + $outer}] halfheight [expr {$ringy + $outer}] gap $gap \
        ringx $ringx ringy $ringy \
        sdx [expr {$l / 2.0 + 0.145}] sdtop [expr {$centre + $w / 2.0}] \
        gatey [expr {$centre - $w / 2.0 - ($gatelow + $gatehigh) / 2.0}] \
        abutx [expr {$l / 2.0 + 0.715}] abuty [expr {$centre + $w / 2.0 + 0.475}]]
}

# PLACEMENT
# Centre devices are shared by both sides. Core devices run outwards from the
# centre and comparator devices inwards from the left edge, then both mirror.
proc rowwidth {kind list} {
    set width 0.0
    foreach {name w l left gate right} $list {
        set shape [geometry $kind $w $l]
        set width [expr {$width + 2 * [dict get $shape halfwidth] + [dict get $shape gap]}]
    }
    return $width
}

set compedge 0.0
set rowgroups {}
foreach {kind groups} $rows {
    set placed {}
    set width [rowwidth $kind [dict get $groups centre]]
    set x [expr {-$width / 2.0}]
    foreach {name w l left gate right} [dict get $groups centre] {
        set shape [geometry $kind $w $l]
        set x [expr {$x + [dict get $shape halfwidth]}]
        lappend placed [list $name [devicekind $name $kind] $w $l $x $left $gate $right 0]
        set x [expr {$x + [dict get $shape halfwidth] + [dict get $shape gap]}]
    }
    set x [expr {-$width / 2.0}]
    foreach {name w l left gate right} [dict get $groups core] {
        set shape [geometry $kind $w $l]
        set x [expr {$x - [dict get $shape gap] - [dict get $shape halfwidth]}]
        lappend placed [list $name [devicekind $name $kind] $w $l $x $left $gate $right 1]
        set x [expr {$x - [dict get $shape halfwidth]}]
    }
    set compedge [expr {min($compedge, $x - 1.5 - [rowwidth $kind [dict get $groups comp]])}]
    lappend rowgroups [list $kind $placed [dict get $groups comp]]
}

set devices {}
set rowindex 0
foreach group $rowgroups {
    lassign $group kind placed complist
    set x $compedge
    foreach {name w l left gate right} $complist {
        set shape [geometry $kind $w $l]
        set x [expr {$x + [dict get $shape halfwidth]}]
        lappend placed [list xcmpa_$name [devicekind $name $kind] $w $l $x $left $gate $right 1]
        set x [expr {$x + [dict get $shape halfwidth] + [dict get $shape gap]}]
    }
    foreach device $placed {
        lassign $device name kind w l x left gate right sided
        lappend devices [list $name $kind $w $l $x $left $gate $right $rowindex]
        if {$sided} {
            if {[string match xcmpa_* $name]} {
                set name [string replace $name 0 5 xcmpb_]
            } else {
                append name _b
            }
            lappend devices [list $name $kind $w $l [expr {-$x}] \
                [mirrored $right] [mirrored $gate] [mirrored $left] $rowindex]
        }
    }
    incr rowindex
}
set rowcount $rowindex

# TERMINALS
# Channel 2r is above row r (sources, drains, taps), channel 2r+1 below it (gates).
set terminals {}
foreach device $devices {
    lassign $device name kind w l x left gate right row
    set shape [geometry $kind $w $l]
    set body [expr {[string match p* $kind] ? "VDD" : "VSS"}]
    set sdx [dict get $shape sdx]
    lappend terminals [list $left [expr {2 * $row}] [expr {$x - $sdx}]]
    lappend terminals [list $right [expr {2 * $row}] [expr {$x + $sdx}]]
    lappend terminals [list $body [expr {2 * $row}] [expr {$x - [dict get $shape ringx] + 0.085}]]
    lappend terminals [list $gate [expr {2 * $row + 1}] $x]
}

set channelcount [expr {2 * $rowcount}]

# The capacitor array sits between the comparators from this row down, so no
# trunk but VSS may cross its middle there.
set arrayrow 4
set unit 10.2
set unitx [expr {$unit + 2.0}]
set unity [expr {$unit + 1.0}]
set arrayhalf [expr {2 * $unitx + 0.1}]

# TRUNKS
set pitch 0.7
array set channels {}
array set terminalx {}
foreach terminal $terminals {
    lassign $terminal net channel x
    lappend channels($net) $channel
    lappend terminalx($net) $x
}

set trunks {}
array set trunkslot {}
proc slotfree {slot low high} {
    global trunks pitch arrayrow arrayhalf
    if {$high >= 2 * $arrayrow && abs($slot * $pitch) < $arrayhalf + 0.5} {return 0}
    foreach trunk $trunks {
        lassign $trunk other otherslot otherlow otherhigh
        if {$otherslot == $slot && $otherlow <= $high && $low <= $otherhigh} {return 0}
    }
    return 1
}

proc centreslot {net} {
    global terminalx pitch
    set values [lsort -real $terminalx($net)]
    set middle [lindex $values [expr {[llength $values] / 2}]]
    return [expr {int(round($middle / $pitch))}]
}

proc search {start} {
    set slots {}
    for {set step 0} {$step < 400} {incr step} {
        lappend slots [expr {$start + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
    }
    return $slots
}

# VSS runs down the centre line into the bottom plates of the array.
set trunkslot(VSS) 0
lappend trunks [list VSS 0 [tcl::mathfunc::min {*}$channels(VSS)] [tcl::mathfunc::max {*}$channels(VSS)]]

foreach net [lsort [array names channels]] {
    if {[info exists trunkslot($net)]} continue
    set partner [mirrored $net]
    set used $channels($net)
    if {[info exists channels($partner)]} {lappend used {*}$channels($partner)}
    set low [tcl::mathfunc::min {*}$used]
    set high [tcl::mathfunc::max {*}$used]
    if {$low == $high} continue
    set found 0
    foreach slot [search [centreslot $net]] {
        if {![slotfree $slot $low $high]} continue
        if {$partner eq $net || ($slot != 0 && [slotfree [expr {-$slot}] $low $high])} {
            set found 1
            break
        }
    }
    if {!$found} {error "no free trunk slot for $net"}
    set trunkslot($net) $slot
    lappend trunks [list $net $slot $low $high]
    if {$partner ne $net} {
        set trunkslot($partner) [expr {-$slot}]
        lappend trunks [list $partner [expr {-$slot}] $low $high]
    }
}

# TRACKS
# Left-edge packing, with mirror pairs kept on one track so both sides match.
array set spans {}
foreach terminal $terminals {
    lassign $terminal net channel x
    lappend spans($channel,$net) $x
}
foreach trunk $trunks {
    lassign $trunk net slot low high
    foreach channel [lsort -unique $channels($net)] {
        lappend spans($channel,$net) [expr {$slot * $pitch}]
    }
}

array set track {}
array set trackcount {}
for {set channel 0} {$channel < $channelcount} {incr channel} {
    set units {}
    set done {}
    foreach key [array names spans $channel,*] {
        set net [lindex [split $key ,] 1]
        if {$net in $done} continue
        set partner [mirrored $net]
        set intervals [list [list $net [tcl::mathfunc::min {*}$spans($key)] [tcl::mathfunc::max {*}$spans($key)]]]
        lappend done $net
        if {$partner ne $net && [info exists spans($channel,$partner)]} {
            set low [tcl::mathfunc::min {*}$spans($channel,$partner)]
            set high [tcl::mathfunc::max {*}$spans($channel,$partner)]
            lassign [lindex $intervals 0] first firstlow firsthigh
            if {$low - 1.0 > $firsthigh || $firstlow > $high + 1.0} {
                lappend intervals [list $partner $low $high]
                lappend done $partner
            }
        }
        set left [tcl::mathfunc::min {*}[lmap item $intervals {lindex $item 1}]]
        lappend units [list $left $intervals]
    }
    set occupied {}
    foreach group [lsort -real -index 0 $units] {
        set intervals [lindex $group 1]
        for {set index 0} {1} {incr index} {
            set clear 1
            foreach used $occupied {
                lassign $used usedindex usedlow usedhigh
                if {$usedindex != $index} continue
                foreach item $intervals {
                    lassign $item net low high
                    if {$low - 1.0 <= $usedhigh && $usedlow <= $high + 1.0} {set clear 0}
                }
            }
            if {$clear} break
        }
        foreach item $intervals {
            lassign $item net low high
            set track($channel,$net) $index
            lappend occupied [list $index $low $high]
        }
    }
    set trackcount($channel) [expr {[llength $occupied] ? [tcl::mathfunc::max {*}[lmap used $occupied {lindex $used 0}]] + 1 : 0}]
}

# VERTICAL PLAN
set trackpitch 0.5
set y 0.0
array set channeltop {}
array set rowcentre {}
for {set row 0} {$row < $rowcount} {incr row} {
    set channeltop([expr {2 * $row}]) $y
    set y [expr {$y - max(1.5, $trackcount([expr {2 * $row}]) * $trackpitch + 0.6)}]
    set half 0.0
    foreach device $devices {
        lassign $device name kind w l x left gate right devicerow
        if {$devicerow != $row} continue
        set half [expr {max($half, [dict get [geometry $kind $w $l] halfheight])}]
    }
    set rowcentre($row) [expr {$y - 0.3 - $half}]
    set y [expr {$y - 0.6 - 2 * $half}]
    set channeltop([expr {2 * $row + 1}]) $y
    set y [expr {$y - max(1.5, $trackcount([expr {2 * $row + 1}]) * $trackpitch + 0.6)}]
}

proc tracky {channel net} {
    global channeltop track trackpitch
    return [expr {$channeltop($channel) - 0.55 - $track($channel,$net) * $trackpitch}]
}

# DEVICES
foreach device $devices {
    lassign $device name kind w l x left gate right row
    set shape [geometry $kind $w $l]
    set cy $rowcentre($row)
    box [grid [expr {$x - [dict get $shape abutx]}]] [grid [expr {$cy - [dict get $shape abuty]}]] \
        [grid [expr {$x - [dict get $shape abutx]}]] [grid [expr {$cy - [dict get $shape abuty]}]]
    magic::gencell sky130::[dict get $shape model] $name w $w l $l topc 0 botc 1 guard 1

    set sdx [dict get $shape sdx]
    set top [expr {$cy + [dict get $shape sdtop]}]
    foreach {net xs} [list $left [expr {$x - $sdx}] $right [expr {$x + $sdx}]] {
        set ty [tracky [expr {2 * $row}] $net]
        rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xs + 0.115}] $ty
        via1 $xs $ty
    }

    set body [expr {[string match p* $kind] ? "VDD" : "VSS"}]
    set corner [expr {$x - [dict get $shape ringx] + 0.085}]
    set ringtop [expr {$cy + [dict get $shape ringy] - 0.085}]
    square mcon $corner $ringtop 0.17
    rect metal1 [expr {$corner - 0.115}] [expr {$ringtop - 0.145}] [expr {$corner + 0.115}] [tracky [expr {2 * $row}] $body]
    via1 $corner [tracky [expr {2 * $row}] $body]

    set gy [expr {$cy + [dict get $shape gatey]}]
    set ty [tracky [expr {2 * $row + 1}] $gate]
    rect metal1 [expr {$x - 0.115}] $gy [expr {$x + 0.115}] $ty
    via1 $x $ty
}

# HORIZONTAL TRACKS
foreach key [array names spans] {
    lassign [split $key ,] channel net
    set ty [tracky $channel $net]
    set low [tcl::mathfunc::min {*}$spans($key)]
    set high [tcl::mathfunc::max {*}$spans($key)]
    rect metal2 [expr {$low - 0.25}] [expr {$ty - 0.15}] [expr {$high + 0.25}] [expr {$ty + 0.15}]
}

# TIMING CAPACITOR ARRAY
# Four columns by six rows of units. The inner two columns hold A and B
# alternately, and the outer ring is dummies with both plates on VSS.
set caplineb $channeltop([expr {2 * $arrayrow}])
set caplinea [expr {$caplineb - 2.0}]
set arraytop [expr {$caplinea - 1.5}]
set near [expr {$unitx / 2.0 - 1.5}]
set far [expr {$unitx / 2.0 + 3.0}]
set strips [list ca [list -$far $near] cb [list -$near $far]]
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        set cx [expr {($column - 1.5) * $unitx}]
        set cy [expr {$arraytop - 0.5 - $unit / 2.0 - $row * $unity}]
        set inner [expr {$column in {1 2} && $row >= 1 && $row <= 4}]
        if {$inner} {
            set side [expr {($column + $row) % 2 ? "b" : "a"}]
            set index [expr {($row - 1) / 2 + 1 + ($column == 2 ? 2 : 0)}]
            set name xc$side$index
        } else {
            set name xcd${column}_$row
        }
        box [grid [expr {$cx - $unit / 2.0 - 0.93}]] [grid [expr {$cy - $unit / 2.0 - 0.2}]] \
            [grid [expr {$cx - $unit / 2.0 - 0.93}]] [grid [expr {$cy - $unit / 2.0 - 0.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
        if {$inner} {
            set net c$side
            set stripx [lindex [dict get $strips $net] [expr {$column - 1}]]
            square via4 $stripx $cy 1.18
            lappend stripbottom($net,$stripx) $cy
        } else {
            rect metal4 [expr {$cx + $unit / 2.0 - 1.1}] [expr {$cy - 2.0}] \
                [expr {$cx + $unit / 2.0 + 0.5}] [expr {$cy + 2.0}]
        }
    }
}
set arraybottom [expr {$arraytop - 6 * $unity}]
rect metal3 -$arrayhalf $arraytop $arrayhalf $arraybottom

foreach {net line} [list ca $caplinea cb $caplineb] {
    set xs [dict get $strips $net]
    set trunkx [expr {$trunkslot($net) * $pitch}]
    set low [tcl::mathfunc::min {*}$xs $trunkx]
    set high [tcl::mathfunc::max {*}$xs $trunkx]
    rect metal4 [expr {$low - 0.8}] [expr {$line - 0.6}] [expr {$high + 0.8}] [expr {$line + 0.6}]
    via3 $trunkx $line
    foreach stripx $xs {
        set bottom [tcl::mathfunc::min {*}$stripbottom($net,$stripx)]
        rect metal5 [expr {$stripx - 0.8}] [expr {$bottom - 0.8}] [expr {$stripx + 0.8}] [expr {$line + 0.8}]
        square via4 $stripx $line 1.18
    }
}

# VERTICAL TRUNKS
array set trunkends {}
foreach trunk $trunks {
    lassign $trunk net slot low high
    set x [expr {$slot * $pitch}]
    set ys {}
    foreach channel [lsort -unique $channels($net)] {
        set ty [tracky $channel $net]
        via2 $x $ty
        lappend ys $ty
    }
    switch $net {
        ca {lappend ys $caplinea}
        cb {lappend ys $caplineb}
        VSS {lappend ys [expr {$arraytop - 1.0}]}
    }
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set trunkends($net) [list $x [tcl::mathfunc::max {*}$ys]]
}

# PORTS
set index 1
foreach port {VDD VSS PD PDB IB ICHG VC VOSC CLK} {
    if {[info exists trunkends($port)]} {
        lassign $trunkends($port) x y
        box [grid [expr {$x - 0.17}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.17}]] [grid $y]
        label $port c metal3
    } else {
        set key [lindex [array names spans *,$port] 0]
        set channel [lindex [split $key ,] 0]
        set x [tcl::mathfunc::min {*}$spans($key)]
        set ty [tracky $channel $port]
        box [grid [expr {$x - 0.1}]] [grid [expr {$ty - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$ty + 0.1}]]
        label $port c metal2
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
gds write $output
quit -noprompt
