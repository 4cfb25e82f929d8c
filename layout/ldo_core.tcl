# ldo_core layout

# Device lists, one per group of circuits/ldo_core.spice
# name model w l fingers drain gate source, with w over all fingers as in the netlist
# (p devices sit in vin wells, n devices on vss)

set enable_inverter {
    {xinv_p pfet 2 1 1 enb en vin}
    {xinv_n nfet 0.5 1 1 enb en vss}
    {xbuf_p pfet 1 0.15 1 en_on enb vin}
    {xbuf_n nfet 0.5 0.15 1 en_on enb vss}
}

set bias_mirrors {
    {xpb_diode pfet 2 2 1 ib ib vin}
    {xpb_nref pfet 2 2 1 nref_d ib vin}
    {xnb_diode nfet 1 8 1 nref_d nref_d vss}
    {xpb_cas pfet 4 2 2 vcas ib vin}
    {xnb_cas nfet 0.42 8 1 vcas vcas vss}
}

set reference_boosts {
    {xp_nref_boost pfet 12 2 6 nref_boost ib vin}
    {xp_nref_boost_sw pfet 1 0.15 1 nref_d armedb nref_boost}
    {xn_nref_boost_sw nfet 1 0.15 1 nref_d armed nref_boost_d}
    {xn_nref_boost nfet 6 8 6 nref_boost_d nref_d vss}
    {xp_cas_boost pfet 4 2 2 cas_boost ib vin}
    {xp_cas_boost_sw pfet 1 0.15 1 vcas armedb cas_boost}
    {xn_cas_boost_sw nfet 1 0.15 1 vcas armed cas_boost_d}
    {xn_cas_boost nfet 0.42 8 1 cas_boost_d vcas vss}
    {xp_da_boost pfet 2 2 1 da_boost ib vin}
    {xp_da_boost_sw pfet 1 0.15 1 da armedb da_boost}
}

set ota_tail {
    {xpt_tail pfet 12 2 6 tail ib vin}
}

set startup_detector {
    {xp_detect pfet 8 2 4 detect ib vin}
    {xn_detect nfet 6 4 6 detect da vss}
    {xp_turn pfet 2 2 1 turn ib vin}
    {xn_turn nfet 1 1 1 turn detect vss}
}

set output_floor {
    {xn_floor nfet 15 8 15 vout nref_d vss}
}

set fold_sink {
    {xnf nfet 16 8 16 fold nref_d vss}
    {xn_cas nfet 20 0.5 4 pg vcas fold}
}

set startup_latch {
    {xp_hold pfet 0.42 4 1 armed armedb vin}
    {xn_hold nfet 0.42 4 1 armed armedb vss}
    {xp_holdb pfet 0.42 1 1 armedb armed vin}
    {xn_holdb nfet 0.42 1 1 armedb armed vss}
    {xn_clear nfet 1 0.15 1 armed turn clear}
    {xn_clear_gate nfet 1 0.15 1 clear vout vss}
}

set power_on_set {
    {xp_power pfet 0.42 8 1 por ib vin}
    {xn_power_sense nfet 1 1 1 por vout vss}
    {xn_power nfet 1 0.15 1 armedb por vss}
}

set starvation_sink {
    {xn_sense nfet 20 1 4 sense sense vss}
    {xp_follow_tail pfet 1 8 1 follow_tail ib vin}
    {xp_follow_sense pfet_lvt 8 8 4 follow_d sense follow_tail}
    {xp_follow_held pfet_lvt 8 8 4 held held follow_tail}
    {xn_follow_diode nfet 4 8 1 follow_d follow_d vss}
    {xn_follow_mirror nfet 4 8 1 held follow_d vss}
    {xs_held nfet 0.42 0.15 1 held armed vss}
    {xn_held nfet 9 1 2 held_mirror held vss}
    {xp_held pfet 8 4 2 held_mirror held_mirror vin}
    {xp_held_copy pfet 8 4 2 shortfall held_mirror vin}
    {xn_present nfet 16 1 4 shortfall sense vss}
    {xn_shortfall nfet 0.42 0.15 1 shortfall shortfall vss}
    {xn_starve nfet 8 0.15 2 fold shortfall starve_s}
    {xp_sink_copy pfet 5 0.18 1 sink_copy pg vin}
    {xn_sink_copy nfet 1 1 1 sink_copy sink_copy vss}
    {xn_sink_limit nfet 10 1 2 starve_s sink_copy vss}
    {xn_sink_floor nfet 0.42 8 1 starve_s vcas vss}
    {xn_block nfet 4 0.15 2 rise shortfall vss}
}

set startup_sink {
    {xp_drive pfet 8 2 4 drive ib vin}
    {xn_drive nfet 5 4 5 drive da vss}
    {xn_drive_diode nfet 1 1 1 drive drive vss}
    {xn_start nfet 12 1 3 fold drive vss}
}

set fold_clamp {
    {xn_clamp nfet 1 2 1 fold fold vss}
}

set rise_lockout {
    {xn_lock nfet 1 0.15 1 lock armed vss}
    {xp_lock pfet 0.42 8 1 lock ib vin}
}

set vctrl_preset {
    {xn_preset_sw nfet 1 0.15 1 preset armed vctrl}
    {xp_preset_src pfet 6 2 3 preset_s ib vin}
    {xp_preset_sw pfet 1 0.15 1 gpreset armedb preset_s}
    {xn_preset_diode nfet 3 8 3 gpreset gpreset vss}
    {xn_preset_off nfet 1 0.15 1 gpreset armedb vss}
    {xn_preset_sink nfet 14 8 14 vctrl gpreset vss}
}

set pass_gate_source {
    {xp_pgsrc pfet 24 2 12 pg ib vin}
}

set rise_pullup {
    {xp_rise_bias pfet 2 2 1 rise ib vin}
    {xn_rise nfet 4 4 1 rise rise vss}
    {xn_lift nfet 8 4 2 lift rise vss}
    {xp_keep pfet 8 2 4 lift ib vin}
    {xp_lift pfet 2 1 1 lift lift vin}
    {xp_pullup pfet 8 1 4 pg lift vin}
}

set disable_switches {
    {xs_vbp pfet 1 0.15 1 ib en_on vin}
    {xs_pg pfet 4 0.15 1 pg en_on vin}
    {xs_lift pfet 1 0.15 1 lift en_on vin}
    {xs_lift_start pfet 1 0.15 1 lift lock vin}
    {xs_detect pfet 1 0.15 1 detect en_on vin}
    {xs_armed pfet 1 0.15 1 armed en_on vin}
    {xs_drive_run nfet 1 0.15 1 drive armedb vss}
    {xs_nref nfet 1 0.15 1 nref_d enb vss}
    {xs_cas nfet 1 0.15 1 vcas enb vss}
    {xs_preset nfet 1 0.15 1 gpreset enb vss}
    {xs_drive nfet 1 0.15 1 drive enb vss}
    {xs_ctrl nfet 1 0.15 1 vctrl enb vss}
    {xs_rise nfet 1 0.15 1 rise enb vss}
}

# OTA pair and loads, interdigitated with dummies
# Each side is name drain gate. The unit gives model, each side's total w, l, fingers a side, common
# source and body.
set ota_pair {{xp_ref da vref} {xp_fb vctrl vfb}}
set ota_pair_unit {pfet_lvt 40 1 8 tail tail}
set ota_loads {{xn_load_a da da} {xn_load_b vctrl da}}
set ota_loads_unit {nfet 5 4 5 vss vss}

# MC and its preset replica in one array
# Each group is name w fingers drain. The unit gives model l, gate, source and body.
set control_array {
    {xmc 40 4 fold}
    {xmc_sense 20 2 sense}
    {xmc_preset 320 32 preset}
}
set control_unit {pfet 0.5 vctrl vout vout}

# Pass device, in two finger strips
# name w l total fingers drain gate source strips
set pass_device {xmp 1000 0.18 200 vout pass vin 2}

# Metal strap between pg and pass, drawn as the kit's res_generic_m1
# name, the net on the gate tracks, the net on the drain tracks, w l
set gate_strap {rgate pass pg 1 1}

# MIM capacitors, split into square units of at most 30 um a side
# name top bottom w l columns rows shelf, with the schematic's w and l
# Shelf 0 is the lower line, 1 the upper line over the last lower array, and 2 the lower line past
# the last lower array, in the room that the upper line leaves over the rows' right ends.
set capacitors {
    {xc_ctrl vctrl vss 90 90 3 3 0}
    {xc_comp vout fold 70 70 5 2 0}
    {xc_kick enb ib 22 22 1 1 1}
    {xc_cas vcas vss 16 16 1 1 1}
    {xc_rise vout rise 44 44 2 2 1}
    {xc_miller vout pass 35 35 2 2 1}
    {xc_held held vss 22 22 1 1 1}
    {xc_lock lock vss 5 5 1 1 1}
    {xc_set armed vin 8.5 8.5 1 1 2}
}

# Floorplan, rows from the bottom, each a list of segments from the left
# A segment is its body net and its items in order, and xmp/1 and xmp/2 are the pass strips. Rows end
# flush right, so the fast nodes (fold, pg, pass, rise and lift) sit at the right ends, next to their spines.
set floorplan {
    {{vss xn_detect xn_turn xn_clear xn_clear_gate xn_hold xn_holdb xinv_n xbuf_n xn_drive xn_drive_diode xs_drive
        xs_drive_run xnf xn_start xn_clamp}}
    {{vss xnb_cas xs_cas xn_floor xs_nref xnb_diode} {vout control_array}}
    {{vin xpb_diode xs_vbp xpb_nref xpb_cas xp_turn xp_detect xs_detect xp_drive xp_hold xp_holdb xs_armed
        xinv_p xbuf_p}}
    {{vin xmp/1 rgate xp_rise_bias xs_lift xs_lift_start xp_keep xp_lift xp_pullup}
        {vss xn_lift xn_rise xs_rise xn_block xn_shortfall xn_present xs_held xn_held}
        {vin xp_held_copy xp_held} {vss xn_sink_floor xn_sink_copy xn_sink_limit xn_starve xn_cas}
        {vin xs_pg xp_pgsrc xp_sink_copy}}
    {{vss ota_loads} {vin xpt_tail} {tail ota_pair} {vin xmp/2}}
    {{vss xn_sense xn_follow_mirror xn_follow_diode xn_preset_sink xs_ctrl xs_preset xn_preset_off xn_preset_diode
        xn_preset_sw}
        {vin xp_preset_sw xp_preset_src}}
    {{vss xn_nref_boost xn_nref_boost_sw xn_cas_boost xn_cas_boost_sw
        xn_power_sense xn_power xn_lock}
        {follow_tail xp_follow_held xp_follow_sense}
        {vin xp_follow_tail xp_nref_boost xp_nref_boost_sw xp_cas_boost xp_cas_boost_sw xp_da_boost xp_da_boost_sw xp_power
        xp_lock}}
}

set ports {vin vout vref vfb ib en vss}
set wide_nets {vin vout vss}
set fast_nets {fold pg pass rise lift}

# The latch's two nodes never run side by side. In each row the first of the shield nets that is there
# stands between their tracks, or else a free level, and the first node's spine stands last, beside
# the supply. Side by side they couple by about 74 fF, which slows every flip of the latch and holds
# the boosts' source switches on for about 60 ns after their diode switches have opened. The shields
# are quiet while the latch flips. The enable nets are not: en_on as the shield couples 39 fF into
# armedb, which in a hand edit of the extracted core took the start-up at the slow corner with 2 mA
# from 35 to 43 us.
set latch_pair {armed armedb}
set latch_shields {vout clear}

# Nets whose lower and upper tracks are joined inside their row, in the gap between two segments, so
# that they need no spine. The pull-up's mirror gate and the starvation level are slow to recharge
# through sub-microampere currents, so every femtofarad of wire on them delays the pull-up.
set local_nets {lift shortfall}

# Output folder
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir/cells
cd $outdir
addpath cells
puts "ldo_core: drawing into [pwd]"

namespace path {::tcl::mathop ::tcl::mathfunc}
snap internal

# Grid and paint helpers
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1_at {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
    rect m2 [- $x 0.18] [- $y 0.16] [+ $x 0.18] [+ $y 0.16]
}

proc via2_at {x1 x2 y half} {
    set cut [max 0.14 [- $half 0.05]]
    rect via2 [+ $x1 0.1] [- $y $cut] [- $x2 0.1] [+ $y $cut]
    rect m2 [+ $x1 0.1] [- $y $cut 0.05] [- $x2 0.1] [+ $y $cut 0.05]
}

proc via3_at {x1 x2 y1 y2} {
    rect via3 [+ $x1 0.1] [+ $y1 0.05] [- $x2 0.1] [- $y2 0.05]
}

# Put a shield net, or an empty name for a free level, after the first net of the latch pair and the
# second net after it, where the list holds both
proc shield_pair {nets} {
    global latch_pair latch_shields
    lassign $latch_pair first second
    if {$first ni $nets || $second ni $nets} {return $nets}
    set shield ""
    foreach net $latch_shields {
        if {$net in $nets} {set shield $net; break}
    }
    set rest [lmap net $nets {expr {$net in [list $second $shield] ? [continue] : $net}}]
    return [linsert $rest [+ [lsearch -exact $rest $first] 1] $shield $second]
}

# Read the rectangles of a saved cell, by layer, in um
proc read_cell {name} {
    set layers [dict create]
    set layer ""
    set unit 0.01
    set handle [open cells/$name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set unit [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [* $x1 $unit] [* $y1 $unit] [* $x2 $unit] [* $y2 $unit]]
        }
    }
    close $handle
    return $layers
}

# Generate each device cell once
set models [dict create \
    pfet {sky130_fd_pr__pfet_01v8 pdiffc pmos} \
    pfet_lvt {sky130_fd_pr__pfet_01v8_lvt pdiffc pmoslvt} \
    nfet {sky130_fd_pr__nfet_01v8 ndiffc nmos} \
    nfet_lvt {sky130_fd_pr__nfet_01v8_lvt ndiffc nmoslvt}]
set made [dict create]

proc mos_cell {model w l fingers} {
    global models made
    set name [string map {. p} "ldo_${model}_w${w}_l${l}_f${fingers}"]
    if {[dict exists $made $name]} {return $name}
    lassign [dict get $models $model] device contact gate
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict create w $w l $l m 1 nf $fingers guard 0 topc 0 botc 0 \
        poverlap 0 doverlap 1 viasrc 100 viadrn 100 viagate 0 min_allc 0 \
        diffcov 100 polycov 100 full_metal 1 lmin 0.15 wmin 0.42]
    save cells/$name
    set shapes [read_cell $name]
    set columns [lsort -real [lmap box [dict get $shapes $contact] {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}]]
    set gates [lsort -real -index 0 [lmap box [dict get $shapes $gate] {list [lindex $box 0] [lindex $box 2]}]]
    set bottom [expr {[lindex [lindex [dict get $shapes $contact] 0] 1] - 0.06}]
    dict set made $name [dict create columns $columns gates $gates bottom $bottom height $w]
    return $name
}

proc mim_cell {w l} {
    global made
    set name [string map {. p} "ldo_mim_w${w}_l${l}"]
    if {[dict exists $made $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l nx 1 ny 1]]
    save cells/$name
    set shapes [read_cell $name]
    set plate [lindex [dict get $shapes mimcapcontact] 0]
    set contact [lindex [dict get $shapes via3] 0]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box [dict get $shapes metal3] {
        lassign $box a b c d
        set x1 [min $x1 $a]; set y1 [min $y1 $b]; set x2 [max $x2 $c]; set y2 [max $y2 $d]
    }
    dict set made $name [dict create plate $plate contact $contact bbox [list $x1 $y1 $x2 $y2]]
    return $name
}

proc strap_cell {w l} {
    global made
    set name [string map {. p} "ldo_strap_w${w}_l${l}"]
    if {[dict exists $made $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_generic_m1_draw [dict merge [sky130::sky130_fd_pr__res_generic_m1_defaults] \
        [dict create w $w l $l]]
    save cells/$name
    set pads [lsort -real -index 1 [dict get [read_cell $name] metal1]]
    dict set made $name [dict create pads $pads]
    return $name
}

# Capacitor units, and a row width that matches the shelf of arrays
set cap_cells [dict create]
set row_width 0.0
foreach cap $capacitors {
    lassign $cap name top bottom w l columns count shelf
    set side [expr {round(sqrt($w * $l / double($columns * $count)) * 200.0) / 200.0}]
    set offset [expr {100.0 * ($side * $side * $columns * $count / ($w * $l) - 1.0)}]
    if {$side > 30.0} {error "$name needs more units, since $side um is over the 30 um limit"}
    if {abs($offset) > 1.0} {error "$name is drawn $offset % off its schematic area"}
    set cell [mim_cell $side $side]
    dict set cap_cells $name $cell
    lassign [dict get $made $cell bbox] bx1 by1 bx2 by2
    if {$shelf == 0} {
        set row_width [+ $row_width [* $columns [+ [- $bx2 $bx1] 1.6]] 1.4]
    }
    puts "ldo_core: $name in $columns by $count units of $side um, [format %+.3f $offset] % on area"
}

# Gate bar beside a diffusion edge, on the side that direction points to
proc gate_bar {g1 g2 edge direction} {
    set near [+ $edge [* $direction 0.08]]
    set far [+ $edge [* $direction 0.50]]
    set inner [+ $edge [* $direction 0.25]]
    set outer [+ $edge [* $direction 0.42]]
    rect poly $g1 [min $near $far] $g2 [max $near $far]
    rect pc [+ $g1 0.06] [min $inner $outer] [- $g2 0.06] [max $inner $outer]
    rect li [- $g1 0.02] [min $inner $outer] [+ $g2 0.02] [max $inner $outer]
    rect mcon [+ $g1 0.06] [min $inner $outer] [- $g2 0.06] [max $inner $outer]
    set near [+ $edge [* $direction 0.19]]
    set far [+ $edge [* $direction 0.48]]
    rect m1 [+ $g1 0.03] [min $near $far] [- $g2 0.03] [max $near $far]
}

# Build the items of each row
# An item is a strip of fingers with a net for each column and each gate, and its gate feed points.
proc device_item {device} {
    lassign $device name model w l fingers drain gate source
    set cell [mos_cell $model [expr {$w / double($fingers)}] $l $fingers]
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {$j % 2 ? $drain : $source}]
    }
    return [dict create kind mos cell $cell columns $columns gates [lrepeat $fingers $gate] feeds {0.5}]
}

proc pair_item {pair unit} {
    lassign $unit model w l count source
    set w [expr {$w / double($count)}]
    lassign $pair first second
    if {$count % 2 == 0} {
        # With an even count the sources sit at both ends and each drain serves two fingers, ABBA
        set columns [list $source]
        set gates {}
        for {set k 0} {$k < $count} {incr k} {
            set side [expr {($k % 4 == 0 || $k % 4 == 3) ? $first : $second}]
            lappend columns [lindex $side 1] $source
            lappend gates [lindex $side 2] [lindex $side 2]
        }
    } else {
        # With an odd count the drains sit at both ends and the sides alternate
        set columns {}
        set gates {}
        for {set k 0} {$k <= $count} {incr k} {
            set side [expr {$k % 2 ? $second : $first}]
            lappend columns [lindex $side 1]
            if {$k < $count} {
                lappend columns $source
                set next [expr {$k % 2 ? $first : $second}]
                lappend gates [lindex $side 2] [lindex $next 2]
            }
        }
    }
    return [with_dummies $model $w $l $columns $gates]
}

# Dummies at both ends take the net of the end column on every terminal
proc with_dummies {model w l columns gates} {
    set left [lindex $columns 0]
    set right [lindex $columns end]
    set columns [list $left {*}$columns $right]
    set gates [list $left {*}$gates $right]
    set cell [mos_cell $model $w $l [llength $gates]]
    return [dict create kind mos cell $cell columns $columns gates $gates feeds {0.5}]
}

proc array_item {groups unit} {
    lassign $unit model l gate source
    set total 0
    set singles {}
    set widths {}
    foreach group $groups {
        lassign $group name w count drain
        lappend widths [expr {$w / double($count)}]
        incr total [/ $count 2]
        if {$count % 2} {lappend singles $drain}
    }
    # An odd count leaves one finger, which goes to an end of the array with its drain outermost
    if {[llength $singles] > 2} {error "only two groups of the matched array can have an odd count"}
    if {[llength [lsort -unique -real $widths]] > 1} {error "the groups of the matched array differ in finger width"}

    # Place shared drain columns from the middle outwards, MC first, then by size
    set slots [lsort -real -index 1 [lmap k [lseq $total] {list $k [abs [- $k [/ [- $total 1] 2.0]]]}]]
    set first [lrange $groups 0 0]
    set rest [lsort -integer -index 2 [lrange $groups 1 end]]
    set drains [lrepeat $total ""]
    set slot 0
    foreach group [concat $first $rest] {
        lassign $group name w count drain
        for {set k 0} {$k < $count / 2} {incr k} {
            lset drains [lindex $slots $slot 0] $drain
            incr slot
        }
    }
    set columns [list $source]
    set gates {}
    foreach drain $drains {
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    if {[llength $singles] > 0} {
        set columns [list [lindex $singles 0] {*}$columns]
        lappend gates $gate
    }
    if {[llength $singles] > 1} {
        lappend columns [lindex $singles 1]
        lappend gates $gate
    }
    return [with_dummies $model [lindex $widths 0] $l $columns $gates]
}

proc lseq {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {lappend values $k}
    return $values
}

# Pass strips are fed at their right ends only, beside the gate strap and the pg devices
proc pass_items {device} {
    lassign $device name w l fingers drain gate source strips
    set each [/ $fingers $strips]
    set cell [mos_cell pfet [expr {$w / double($fingers)}] $l $each]
    set columns {}
    for {set j 0} {$j <= $each} {incr j} {
        lappend columns [expr {$j % 2 ? $drain : $source}]
    }
    set items {}
    for {set k 0} {$k < $strips} {incr k} {
        lappend items [dict create kind pass cell $cell columns $columns gates [lrepeat $each $gate] feeds {1.0} \
            source $source drain $drain]
    }
    return $items
}

proc strap_item {strap} {
    lassign $strap name top bottom w l
    return [dict create kind strap cell [strap_cell $w $l] top $top bottom $bottom]
}

# Item geometry relative to its cell origin
proc item_span {item} {
    global made
    set info [dict get $made [dict get $item cell]]
    if {[dict get $item kind] eq "strap"} {
        return {-0.5 0.5}
    }
    set columns [dict get $info columns]
    set margin [expr {[dict get $item kind] eq "pass" ? 0.945 : 0.145}]
    return [list [- [lindex $columns 0] $margin] [+ [lindex $columns end] $margin]]
}

proc item_height {item} {
    global made
    if {[dict get $item kind] eq "strap"} {return 1.0}
    return [dict get $made [dict get $item cell] height]
}

# Collect every item by the name the floorplan uses
set pool [dict create]
foreach group [list $enable_inverter $bias_mirrors $reference_boosts $ota_tail $startup_detector $output_floor \
        $fold_sink $startup_latch $power_on_set $starvation_sink $startup_sink $fold_clamp $rise_lockout \
        $vctrl_preset $pass_gate_source $rise_pullup $disable_switches] {
    foreach device $group {
        dict set pool [lindex $device 0] [device_item $device]
    }
}
dict set pool ota_pair [pair_item $ota_pair $ota_pair_unit]
dict set pool ota_loads [pair_item $ota_loads $ota_loads_unit]
dict set pool control_array [array_item $control_array $control_unit]
set strip 0
foreach item [pass_items $pass_device] {
    dict set pool [lindex $pass_device 0]/[incr strip] $item
}
dict set pool [lindex $gate_strap 0] [strap_item $gate_strap]

# Check that the floorplan places every item once
set placed {}
foreach row $floorplan {
    foreach segment $row {lappend placed {*}[lrange $segment 1 end]}
}
foreach name $placed {
    if {![dict exists $pool $name]} {error "the floorplan places $name, which no list defines"}
}
foreach name [dict keys $pool] {
    set times [llength [lsearch -all -exact $placed $name]]
    if {$times != 1} {error "the floorplan places $name $times times"}
}

# Draw the rows
load ldo_core -silent

set tracks {}
set linked [dict create]
set base 0.0
set well_top -10.0
foreach row $floorplan {
    set segments [lmap segment $row {
        list [lindex $segment 0] [lmap name [lrange $segment 1 end] {dict get $pool $name}]
    }]

    # Collect the nets of this row
    set bottom_bars 0
    set lower {}
    set upper {}
    set bodies {}
    set height 0.0
    foreach segment $segments {
        lassign $segment body items
        if {$body ni $bodies} {lappend bodies $body}
        foreach item $items {
            set height [max $height [item_height $item]]
            if {[dict get $item kind] eq "strap"} {
                lappend lower [dict get $item bottom]
                lappend upper [dict get $item top]
                continue
            }
            if {[dict get $item kind] eq "mos"} {
                foreach net [dict get $item columns] {if {$net ne $body} {lappend lower $net}}
            } else {
                set bottom_bars 1
            }
            lappend upper {*}[dict get $item gates]
        }
    }
    set lower [shield_pair [lsort -unique $lower]]
    set upper [shield_pair [lsort -unique $upper]]

    # Tap levels, one for each body in the row, clear of the wells of the row below
    set level [dict create]
    set y $base
    foreach body $bodies {
        set tap [max [+ $y 0.45] [+ $well_top 1.75]]
        dict set level tap,$body $tap
        set y [+ $tap 0.5]
    }
    set y [- $y 0.3]
    foreach net $lower {
        if {$net ne ""} {dict set level lower,$net [+ $y 0.46]}
        set y [+ $y 0.62]
    }
    set diff [+ $y 0.5 [* $bottom_bars 0.6]]
    set y [+ $diff $height 0.48 0.6]
    foreach net $upper {
        if {$net ne ""} {dict set level upper,$net $y}
        set y [+ $y 0.6]
    }
    set top [- $y 0.44]

    # Place the segments, flush right so that the tracks to the spines stay short
    # Segments on different bodies stand 2.4 um apart, for the well and tap spacing.
    set span 0.0
    foreach segment $segments {
        set span [+ $span 0.3 2.4]
        foreach item [lindex $segment 1] {
            lassign [item_span $item] a b
            set span [+ $span [- $b $a] 0.6]
        }
    }
    set span [- $span 2.4]
    set x [max 0.0 [- $row_width $span]]
    set row_left $x
    set extents [dict create]
    set gaps {}
    foreach segment $segments {
        lassign $segment body items
        set left $x
        set x [+ $x 0.6]
        foreach item $items {
            lassign [item_span $item] a b
            set origin [- $x $a]
            set cell [dict get $item cell]
            set info [dict get $made $cell]
            if {[dict get $item kind] eq "strap"} {
                set pads [dict get $info pads]
                set centre [- [+ $diff 0.3] [lindex $pads 0 1]]
                box values 0 0 0 0
                getcell $cell child 0 0 parent [grid $origin]um [grid $centre]um
                set low [+ $centre [lindex $pads 0 1]]
                set high [+ $centre [lindex $pads 1 3]]
                set yb [dict get $level lower,[dict get $item bottom]]
                set yt [dict get $level upper,[dict get $item top]]
                rect m1 [- $origin 0.13] [- $yb 0.18] [+ $origin 0.13] [+ $low 0.1]
                via1_at $origin $yb
                rect m1 [- $origin 0.13] [- $high 0.1] [+ $origin 0.13] [+ $yt 0.18]
                via1_at $origin $yt
                dict lappend extents lower,[dict get $item bottom] $origin
                dict lappend extents upper,[dict get $item top] $origin
                set x [+ $x [- $b $a] 0.6]
                continue
            }
            set centre [- $diff [dict get $info bottom]]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [grid $origin]um [grid $centre]um
            set width [dict get $info height]
            set dtop [+ $diff $width]

            # Pass strips carry source and drain on metal2 stripes over the fingers, so the gate has bars at both ends
            if {[dict get $item kind] eq "pass"} {
                set columns [dict get $info columns]
                set stripes [dict create [dict get $item source] [list [+ $diff 0.3] [+ $diff [/ $width 2.0] -0.2]] \
                    [dict get $item drain] [list [- $dtop [/ $width 2.0] -0.2] [- $dtop 0.3]]]
                foreach column $columns net [dict get $item columns] {
                    set cx [+ $origin $column]
                    lassign [dict get $stripes $net] s1 s2
                    rect via1 [- $cx 0.13] [+ $s1 0.06] [+ $cx 0.13] [- $s2 0.06]
                    rect m1 [- $cx 0.13] $s1 [+ $cx 0.13] $s2
                }
                dict for {net span} $stripes {
                    lassign $span s1 s2
                    set x1 [- [+ $origin [lindex $columns 0]] 0.2]
                    set x2 [+ [+ $origin [lindex $columns end]] 0.2]
                    rect m2 $x1 $s1 $x2 $s2
                    lappend tracks [list $net [/ [+ $s1 $s2] 2.0] $x1 $x2 [/ [- $s2 $s1] 2.0]]
                }
                set gates [dict get $info gates]
                set g1 [+ $origin [lindex $gates 0 0]]
                set g2 [+ $origin [lindex $gates end 1]]
                gate_bar $g1 $g2 $diff -1
                set xl [- [+ $origin [lindex $columns 0]] 0.645]
                set xr [+ [+ $origin [lindex $columns end]] 0.645]
                foreach link [list $xl $xr] {
                    rect m1 [- $link 0.15] [- $diff 0.48] [+ $link 0.15] [+ $dtop 0.48]
                }
                rect m1 [- $xl 0.15] [- $diff 0.48] [+ $xr 0.15] [- $diff 0.19]
                rect m1 [- $xl 0.15] [+ $dtop 0.19] [+ $xr 0.15] [+ $dtop 0.48]
            }

            # Source and drain columns down to their tracks
            foreach column [dict get $info columns] net [dict get $item columns] {
                if {[dict get $item kind] eq "pass"} break
                set cx [+ $origin $column]
                if {$net eq $body} {
                    rect m1 [- $cx 0.115] [dict get $level tap,$body] [+ $cx 0.115] [+ $diff 0.05]
                } else {
                    set ty [dict get $level lower,$net]
                    rect m1 [- $cx 0.115] [- $ty 0.16] [+ $cx 0.115] [+ $diff 0.05]
                    via1_at $cx $ty
                    dict lappend extents lower,$net $cx
                }
            }

            # Gate bars, one for each run of fingers on the same net
            set gates [dict get $info gates]
            set nets [dict get $item gates]
            set start 0
            for {set k 0} {$k < [llength $nets]} {incr k} {
                if {$k + 1 < [llength $nets] && [lindex $nets $k+1] eq [lindex $nets $k]} continue
                set net [lindex $nets $k]
                set g1 [+ $origin [lindex $gates $start 0]]
                set g2 [+ $origin [lindex $gates $k 1]]
                set mid [/ [+ $g1 $g2] 2.0]
                if {$g2 - $g1 < 0.43} {
                    set g1 [- $mid 0.215]
                    set g2 [+ $mid 0.215]
                }
                gate_bar $g1 $g2 $dtop 1
                set ty [dict get $level upper,$net]
                foreach feed [dict get $item feeds] {
                    set fx [+ $g1 0.16 [* $feed [- $g2 $g1 0.32]]]
                    rect m1 [- $fx 0.13] [+ $dtop 0.3] [+ $fx 0.13] $ty
                    via1_at $fx $ty
                    dict lappend extents upper,$net $fx
                }
                set start [+ $k 1]
            }
            set x [+ $x [- $b $a] 0.6]
        }
        set right [- $x 0.3]

        # Body tap strip under the segment
        set tap [dict get $level tap,$body]
        if {$body eq "vss"} {
            rect psd $left [- $tap 0.25] $right [+ $tap 0.25]
            rect psc [+ $left 0.12] [- $tap 0.085] [- $right 0.12] [+ $tap 0.085]
        } else {
            set nwell_top [+ $diff $height 0.35]
            rect nwell [- $left 0.2] [- $tap 0.45] [+ $right 0.2] $nwell_top
            rect nsd $left [- $tap 0.25] $right [+ $tap 0.25]
            rect nsc [+ $left 0.12] [- $tap 0.085] [- $right 0.12] [+ $tap 0.085]
            set well_top [max $well_top $nwell_top]
        }
        rect li [+ $left 0.04] [- $tap 0.085] [- $right 0.04] [+ $tap 0.085]
        rect mcon [+ $left 0.12] [- $tap 0.085] [- $right 0.12] [+ $tap 0.085]
        rect m1 [+ $left 0.06] [- $tap 0.2] [- $right 0.06] [+ $tap 0.2]
        rect via1 [+ $left 0.2] [- $tap 0.13] [- $right 0.2] [+ $tap 0.13]
        lappend tracks [list $body $tap [+ $left 0.1] $right 0.2]
        set x [+ $right 2.4]
        lappend gaps [+ $right 1.2]
    }
    set gaps [lrange $gaps 0 end-1]

    # Join local nets in the segment gap nearest their devices
    foreach net $local_nets {
        if {![dict exists $extents lower,$net] || ![dict exists $extents upper,$net]} continue
        set xs [concat [dict get $extents lower,$net] [dict get $extents upper,$net]]
        set centre [expr {[+ {*}$xs] / double([llength $xs])}]
        set link ""
        foreach gap $gaps {
            if {$link eq "" || abs($gap - $centre) < abs($link - $centre)} {set link $gap}
        }
        if {$link eq ""} {error "$net has no segment gap in its row"}
        set y1 [dict get $level lower,$net]
        set y2 [dict get $level upper,$net]
        rect m1 [- $link 0.13] [- $y1 0.18] [+ $link 0.13] [+ $y2 0.18]
        via1_at $link $y1
        via1_at $link $y2
        dict lappend extents lower,$net $link
        dict lappend extents upper,$net $link
        dict lappend linked $net $base
    }

    # Row tracks, kept for the spines
    dict for {key xs} $extents {
        lassign [split $key ,] side net
        lappend tracks [list $net [dict get $level $key] [- [min {*}$xs] 0.18] [+ [max {*}$xs] 0.18] 0.16]
    }
    puts "ldo_core: row at [grid $base] um, [llength $segments] segments from [grid $row_left] um, on [join $bodies {, }]"
    set base [+ $top 0.7]
}
set rows_top $base
# Capacitor arrays over the rows
# Lower arrays stand side by side with their bottom buses in levels under the shelf. Upper arrays
# stand above the last lower one, on levels of their own. Top plates are strapped on metal5, so
# that no metal4 bus has to cross a neighbouring array.
proc draw_cap {cap x0 y0 bus_y} {
    global made cap_cells buses straps
    lassign $cap name top bottom w l columns count
    set cell [dict get $cap_cells $name]
    set info [dict get $made $cell]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set pitch_x [+ [- $bx2 $bx1] 1.6]
    set pitch_y [+ [- $by2 $by1] 1.6]
    lassign [dict get $info plate] px1 py1 px2 py2
    lassign [dict get $info contact] cx1 cy1 cx2 cy2
    set mx [/ [+ $px1 $px2] 2.0]
    set feeds {}
    for {set i 0} {$i < $columns} {incr i} {
        set ox [- [+ $x0 [* $i $pitch_x]] $bx1]
        lappend feeds [+ $ox $mx]
        for {set j 0} {$j < $count} {incr j} {
            set oy [- [+ $y0 [* $j $pitch_y]] $by1]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um

            # Join top plates within the column and bottom contacts down to the bus
            if {$j < $count - 1} {
                rect m4 [+ $ox $mx -1.0] [+ $oy $py2] [+ $ox $mx 1.0] [+ $oy $py1 $pitch_y]
            }
            set down [expr {$j == 0 ? $bus_y : $oy + $cy2 - $pitch_y}]
            rect m4 [+ $ox $cx1 -0.08] $down [+ $ox $cx2 0.08] [+ $oy $cy1]
        }
    }
    set top_row [- [+ $y0 [* [- $count 1] $pitch_y]] $by1]
    lappend buses [list $bottom $bus_y [- [+ $x0 $cx1] $bx1 0.08]]
    lappend straps [list $top $feeds [+ $top_row $py1] [+ $top_row $py2]]
    puts "ldo_core: $name at [grid $x0] [grid $y0] um, $columns by $count units"
    return [list [- [* $columns $pitch_x] 1.6] [- [* $count $pitch_y] 1.6]]
}

set buses {}
set straps {}
set lower [lsearch -all -inline -index 7 $capacitors 0]
set upper [lsearch -all -inline -index 7 $capacitors 1]
set beside [lsearch -all -inline -index 7 $capacitors 2]
set cap_x 0.0
set shelf_y [+ 1.6 [* 2.2 [+ [llength $lower] [llength $beside]]]]
set level 0
foreach cap $lower {
    lassign [draw_cap $cap $cap_x $shelf_y [+ 1.0 [* 2.2 $level]]] width height
    set last_x $cap_x
    set last_top [+ $shelf_y $height]
    set cap_x [+ $cap_x $width 3.0]
    incr level
}
foreach cap $beside {
    lassign [draw_cap $cap $cap_x $shelf_y [+ 1.0 [* 2.2 $level]]] width height
    set cap_x [+ $cap_x $width 3.0]
    incr level
}
set caps_right [- $cap_x 3.0]
set cap_x $last_x
set base [+ $last_top 2.0]
set level 0
foreach cap $upper {
    lassign [draw_cap $cap $cap_x [+ $base [* 2.2 [llength $upper]]] [+ $base [* 2.2 $level]]] width height
    set cap_x [+ $cap_x $width 3.0]
    incr level
}
set caps_right [max $caps_right [- $cap_x 3.0]]

# Pick a level for each metal5 strap, clear of the other straps and of the metal4 buses
set chosen {}
foreach strap $straps {
    lassign $strap net feeds low high
    set clear 0
    for {set y [- $high 1.2]} {$y > $low + 1.2} {set y [- $y 0.2]} {
        set clear 1
        foreach other $chosen {if {abs($y - [lindex $other 1]) < 3.4} {set clear 0}}
        foreach bus $buses {if {abs($y - [lindex $bus 1]) < 1.8} {set clear 0}}
        if {$clear} break
    }
    if {!$clear} {error "no level is free for the $net strap"}
    foreach fx $feeds {
        rect via4 [- $fx 0.6] [- $y 0.6] [+ $fx 0.6] [+ $y 0.6]
    }
    lappend chosen [list $net $y [- [min {*}$feeds] 0.72]]
}

# Spines on metal3 to the right of rows and capacitors
set right_edge 0.0
foreach track $tracks {set right_edge [max $right_edge [lindex $track 3]]}
set right_edge [max $right_edge $caps_right]
set spans [dict create]
foreach track $tracks {dict lappend spans [lindex $track 0] [lindex $track 1]}
foreach bus $buses {dict lappend spans [lindex $bus 0] [lindex $bus 1]}
foreach strap $chosen {dict lappend spans [lindex $strap 0] [lindex $strap 1]}
foreach net $local_nets {
    if {![dict exists $linked $net] || [llength [dict get $linked $net]] != 1} {
        error "$net must be joined in exactly one row"
    }
}
set spine_nets {}
dict for {net ys} $spans {
    if {$net in $local_nets} continue
    if {[llength $ys] > 1 || $net in $ports} {lappend spine_nets $net}
}

# Order the spines with the fast nodes nearest the rows and the wide nets outermost
set inner [lmap net $fast_nets {expr {$net in $spine_nets ? $net : [continue]}}]
set outer [lmap net $wide_nets {expr {$net in $spine_nets ? $net : [continue]}}]
set middle [lsort [lmap net $spine_nets {expr {$net in $inner || $net in $outer ? [continue] : $net}}]]
set middle [concat [lsearch -all -inline -not -exact $middle [lindex $latch_pair 0]] [lindex $latch_pair 0]]
set spine_nets [concat $inner $middle $outer]

# Give each spine the innermost column that is free over its span
# Supply and output spines are wide and have columns of their own, because the pass device draws its 2 mA
# through them.
set columns {}
set spine [dict create]
foreach net $spine_nets {
    set ys [dict get $spans $net]
    set low [- [min {*}$ys] 1.4]
    set high [+ [max {*}$ys] 1.4]
    set column 0
    foreach taken $columns {
        if {$net ni $wide_nets && [lindex $taken 0] ne "wide"} {
            set free 1
            foreach span [lrange $taken 1 end] {
                if {$low < [lindex $span 1] + 0.6 && $high > [lindex $span 0] - 0.6} {set free 0}
            }
            if {$free} break
        }
        incr column
    }
    if {$column == [llength $columns]} {
        lappend columns [list [expr {$net in $wide_nets ? "wide" : "narrow"}]]
    }
    lset columns $column [list {*}[lindex $columns $column] [list $low $high]]
    dict set spine $net $column
}
set x [+ $right_edge 1.6]
set column_x {}
foreach taken $columns {
    set w [expr {[lindex $taken 0] eq "wide" ? 2.0 : 0.6}]
    lappend column_x [list $x [+ $x $w]]
    set x [+ $x $w 0.4]
}
dict for {net column} $spine {
    dict set spine $net [lindex $column_x $column]
}
puts "ldo_core: [llength $spine_nets] spines in [llength $columns] columns from [grid $right_edge] um"

foreach net $spine_nets {
    lassign [dict get $spine $net] sx1 sx2
    set ys {}
    foreach track $tracks {
        lassign $track tnet ty tx1 tx2 half
        if {$tnet ne $net} continue
        rect m2 $tx1 [- $ty $half] $sx2 [+ $ty $half]
        via2_at $sx1 $sx2 $ty $half
        lappend ys $ty
    }
    foreach bus $buses {
        lassign $bus bnet by bx
        if {$bnet ne $net} continue
        set half [expr {$net in $wide_nets ? 0.75 : 0.3}]
        rect m4 $bx [- $by $half] $sx2 [+ $by $half]
        via3_at $sx1 $sx2 [- $by $half] [+ $by $half]
        lappend ys $by
    }
    foreach strap $chosen {
        lassign $strap snet sy sx
        if {$snet ne $net} continue
        set vx1 [min $sx1 [- [/ [+ $sx1 $sx2] 2.0] 0.6]]
        set vx2 [max $sx2 [+ [/ [+ $sx1 $sx2] 2.0] 0.6]]
        rect via4 $vx1 [- $sy 0.6] $vx2 [+ $sy 0.6]
        via3_at $sx1 $sx2 [- $sy 0.3] [+ $sy 0.3]
        rect m5 $sx [- $sy 0.8] [+ $vx2 0.12] [+ $sy 0.8]
        lappend ys $sy
    }
    rect m3 $sx1 [- [min {*}$ys] 1.4] $sx2 [+ [max {*}$ys] 1.4]
    if {$net in $ports} {
        set ly [/ [+ [min {*}$ys] [max {*}$ys]] 2.0]
        box values [grid $sx1]um [grid [- $ly 0.2]]um [grid $sx2]um [grid [+ $ly 0.2]]um
        label $net c m3
    }
}

# Tracks of nets that stay in one row
foreach track $tracks {
    lassign $track net ty tx1 tx2 half
    if {$net in $spine_nets} continue
    rect m2 $tx1 [- $ty $half] $tx2 [+ $ty $half]
}

# Write the cell
select top cell
gds write ldo_core.gds
puts "ldo_core: wrote [pwd]/ldo_core.gds"
quit -noprompt
