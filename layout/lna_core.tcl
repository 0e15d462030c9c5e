# SIZES (must equal xschem/lna_core.sch)
set ln 0.13
set wn 3.0 ;# main NMOS and aux finger width
set n_main 56
set n_aux 4
set lp 0.13
set wp 2.5
set n_p 80
set rf_w 2.0
set rf_l 3.25
set riso_w 8.0
set riso_l 0.5

# GATE FEED
# The outer gate rows of MN and MP are strapped on Metal1 and Metal2 with a via on every finger. Each is
# fed at its middle through a Metal2 tab that crosses the guard ring to the pin.
set gate_m2 0.29 ;# as wide as the generator's pads on the vias
set feed_w 1.0
set feed_l 0.9 ;# gate row centre to pin
set pin_h 0.4

# GENERATOR GEOMETRY
# Offsets of the kit's Magic generators, measured on their output: source and drain strips sit at a
# pitch of l + 0.38 um around the device centre, gate rows 0.22 um beyond the channel, the guard ring
# 0.59 um beyond it, and an NWell 1.05 um beyond it. With gate vias a gate row carries 0.21 um of Metal1.
set strip_space 0.38
set gate_row 0.22
set gate_m1 0.21
set ring_row 0.59
set strip_inset 0.135
set rppd_term 0.28
set rppd_ring 0.99
set rppd_side 0.56

proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move [um $dx] [um $dy]
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Strip k of a device centred at x
proc strip_x {x nf pitch k} { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }

# Metal1 to Metal3 stack onto the left side of a guard ring
proc ring_tap {x_ring y} {
    rect metal1 [expr {$x_ring - 1.0}] [expr {$y - 0.4}] [expr {$x_ring + 0.08}] [expr {$y + 0.4}]
    rect metal2 [expr {$x_ring - 1.0}] [expr {$y - 0.4}] [expr {$x_ring - 0.2}] [expr {$y + 0.4}]
    rect via1 [expr {$x_ring - 0.85}] [expr {$y - 0.25}] [expr {$x_ring - 0.35}] [expr {$y + 0.25}]
    rect via2 [expr {$x_ring - 0.85}] [expr {$y - 0.25}] [expr {$x_ring - 0.35}] [expr {$y + 0.25}]
}

# Metal2 strap over a gate row, and a tab from its middle out to the pin
proc gate_feed {name index x1 x2 y side} {
    global gate_m2 feed_w feed_l pin_h
    rect metal2 $x1 [expr {$y - $gate_m2 / 2.0}] $x2 [expr {$y + $gate_m2 / 2.0}]
    set x [expr {($x1 + $x2) / 2.0}]
    set y_pin [expr {$y + $side * $feed_l}]
    rect metal2 [expr {$x - $feed_w / 2.0}] [expr {min($y, $y_pin)}] [expr {$x + $feed_w / 2.0}] [expr {max($y, $y_pin)}]
    set y_end [expr {$y_pin + $side * $pin_h}]
    port_label $name metal2 [expr {$x - $feed_w / 2.0}] [expr {min($y_pin, $y_end)}] [expr {$x + $feed_w / 2.0}] [expr {max($y_pin, $y_end)}] $index
}

# Drains to one Metal3 bus, sources to another, through the Metal2 that the generator puts on every strip
proc strip_buses {x nf pitch w y_drain y_source height} {
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [strip_x $x $nf $pitch $k]
        set y [expr {$k % 2 ? $y_source : $y_drain}]
        rect via2 [expr {$xs - 0.1}] [expr {$y - $height / 2.0 + 0.05}] [expr {$xs + 0.1}] [expr {$y + $height / 2.0 - 0.05}]
    }
}

load lna_core -force
snap internal

# DEVICES
# One NMOS row holds the aux fingers beside the main ones, so the two share source and drain diffusion.
set nf_n [expr {$n_main + $n_aux}]
set pitch_n [expr {$ln + $strip_space}]
set pitch_p [expr {$lp + $strip_space}]
set xn 0.0
set yn 0.0
place sg13_lv_nmos MN_MA $xn $yn w $wn l $ln nf $nf_n guard 1 conn_gates 1
set ring_n [expr {$nf_n / 2.0 * $pitch_n + $ring_row}]

set xp 0.0
set yp [expr {$yn + $wn / 2.0 + 0.77 + 1.2 + $wp / 2.0 + 1.05}]
place sg13_lv_pmos MP $xp $yp w $wp l $lp nf $n_p guard 1 conn_gates 1
set ring_p [expr {$n_p / 2.0 * $pitch_p + $ring_row}]

# The generator ties every gate of the row together: the poly, Metal1 and Metal2 of both gate rows are
# cut above the strip between the last aux finger and the first main one.
set x_cut [strip_x $xn $nf_n $pitch_n $n_aux]
select cell MN_MA
edit
foreach side {-1 1} {
    set y [expr {$yn + $side * ($wn / 2.0 + $gate_row)}]
    box [um [expr {$x_cut - 0.09}]] [um [expr {$y - 0.3}]] [um [expr {$x_cut + 0.09}]] [um [expr {$y + 0.3}]]
    erase poly
    box [um [expr {$x_cut - 0.09}]] [um [expr {$y - 0.2}]] [um [expr {$x_cut + 0.09}]] [um [expr {$y + 0.2}]]
    erase metal1
    box [um [expr {$x_cut - 0.11}]] [um [expr {$y - 0.2}]] [um [expr {$x_cut + 0.11}]] [um [expr {$y + 0.2}]]
    erase metal2
}

# Only the outer gate row of each device is fed. Metal2 is erased from the inner rows, and their vias
# with it, because there it adds gate capacitance and takes away no resistance.
set y_inner_n [expr {$yn + $wn / 2.0 + $gate_row}]
set y_inner_p [expr {$yp - $wp / 2.0 - $gate_row}]
foreach {cell x y half} [list MN_MA $xn $y_inner_n $ring_n MP $xp $y_inner_p $ring_p] {
    select cell $cell
    edit
    box [um [expr {$x - $half}]] [um [expr {$y - 0.2}]] [um [expr {$x + $half}]] [um [expr {$y + 0.2}]]
    erase metal2
}
select top cell
edit

set x_strap [expr {max($ring_n, $ring_p) + 1.2}]
set x_res [expr {$x_strap + 1.0 + 0.8 + max($rf_w, $riso_w) / 2.0 + $rppd_side + 0.08}]
set bus_h [expr {min(1.0, $wn / 2.0 - 0.5)}]

# NMOS WIRING
set x_bus_n [expr {$yn + $wn / 4.0}]
set vss_bus [expr {$yn - $wn / 4.0}]
strip_buses $xn $nf_n $pitch_n $wn $x_bus_n $vss_bus $bus_h
rect metal3 [strip_x $xn $nf_n $pitch_n 0] [expr {$x_bus_n - $bus_h / 2.0}] [expr {$x_strap + 1.0}] [expr {$x_bus_n + $bus_h / 2.0}]
rect metal3 [expr {$xn - $ring_n - 1.0}] [expr {$vss_bus - $bus_h / 2.0}] [strip_x $xn $nf_n $pitch_n $nf_n] [expr {$vss_bus + $bus_h / 2.0}]
ring_tap [expr {$xn - $ring_n}] $vss_bus
port_label vss metal1 [expr {$xn - $ring_n - 1.0}] [expr {$vss_bus - 0.4}] [expr {$xn - $ring_n - 0.2}] [expr {$vss_bus + 0.4}] 6

set y_gate_n [expr {$yn - $wn / 2.0 - $gate_row}]
set x_first [expr {[strip_x $xn $nf_n $pitch_n 0.5] - 0.1}]
set x_split [expr {[strip_x $xn $nf_n $pitch_n [expr {$n_aux - 0.5}]] + 0.1}]
set x_main [expr {[strip_x $xn $nf_n $pitch_n [expr {$n_aux + 0.5}]] - 0.1}]
set x_last [expr {[strip_x $xn $nf_n $pitch_n [expr {$nf_n - 0.5}]] + 0.1}]
port_label ga metal1 $x_first [expr {$y_gate_n - 0.08}] $x_split [expr {$y_gate_n + 0.08}] 3
gate_feed gn 2 $x_main $x_last $y_gate_n -1

# PMOS WIRING
set x_bus_p [expr {$yp - $wp / 4.0}]
set vdd_bus [expr {$yp + $wp / 4.0}]
strip_buses $xp $n_p $pitch_p $wp $x_bus_p $vdd_bus $bus_h
rect metal3 [strip_x $xp $n_p $pitch_p 0] [expr {$x_bus_p - $bus_h / 2.0}] [expr {$x_strap + 1.0}] [expr {$x_bus_p + $bus_h / 2.0}]
rect metal3 [expr {$xp - $ring_p - 1.0}] [expr {$vdd_bus - $bus_h / 2.0}] [strip_x $xp $n_p $pitch_p $n_p] [expr {$vdd_bus + $bus_h / 2.0}]
ring_tap [expr {$xp - $ring_p}] $vdd_bus
port_label vdd metal1 [expr {$xp - $ring_p - 1.0}] [expr {$vdd_bus - 0.4}] [expr {$xp - $ring_p - 0.2}] [expr {$vdd_bus + 0.4}] 5

set y_gate_p [expr {$yp + $wp / 2.0 + $gate_row}]

# FEEDBACK AND ISOLATION RESISTORS
# RF stands beside the PMOS with its upper head on the gate row, RISO below it at the NMOS, next to out.
set y_rf [expr {$y_gate_p - $rf_l / 2.0 - $rppd_term}]
place rppd RF $x_res $y_rf w $rf_w l $rf_l bar 0
set y_rf_low [expr {$y_rf - $rf_l / 2.0 - $rppd_term}]
set x_first_p [expr {[strip_x $xp $n_p $pitch_p 0.5] - 0.1}]
set x_last_p [expr {[strip_x $xp $n_p $pitch_p [expr {$n_p - 0.5}]] + 0.1}]
gate_feed g 1 $x_first_p $x_last_p $y_gate_p 1
rect metal2 $x_last_p [expr {$y_gate_p - $gate_m2 / 2.0}] [expr {$x_res + $rf_w / 2.0 - 0.07}] [expr {$y_gate_p + $gate_m2 / 2.0}]

set y_riso $yn
place rppd RISO $x_res $y_riso w $riso_w l $riso_l bar 0
set y_riso_high [expr {$y_riso + $riso_l / 2.0 + $rppd_term}]
set y_riso_low [expr {$y_riso - $riso_l / 2.0 - $rppd_term}]

# x strap on Metal3 from the NMOS bus to the RF head, with RISO's upper head on the way
set strap_low [expr {min($x_bus_n - $bus_h / 2.0, $y_riso_high - 0.2)}]
set strap_high [expr {max($x_bus_p + $bus_h / 2.0, $y_rf_low + 0.2)}]
rect metal3 $x_strap $strap_low [expr {$x_strap + 1.0}] $strap_high
foreach {y width} [list $y_rf_low $rf_w $y_riso_high $riso_w] {
    rect via2 [expr {$x_res - $width / 2.0 + 0.1}] [expr {$y - 0.1}] [expr {$x_res + $width / 2.0 - 0.1}] [expr {$y + 0.1}]
    rect metal3 $x_strap [expr {$y - 0.2}] [expr {$x_res + $width / 2.0 - 0.05}] [expr {$y + 0.2}]
}

port_label out metal2 [expr {$x_res - $riso_w / 2.0 + 0.1}] [expr {$y_riso_low - 0.1}] [expr {$x_res + $riso_w / 2.0 - 0.1}] [expr {$y_riso_low + 0.1}] 4

# Resistor guard rings to the NMOS ring (all vss)
set riso_ring_x [expr {$x_res - $riso_w / 2.0 - $rppd_side}]
rect metal1 [expr {$xn + $ring_n - 0.08}] [expr {$yn - 0.3}] [expr {$riso_ring_x + 0.08}] [expr {$yn + 0.3}]
set y_riso_ring [expr {$y_riso + $riso_l / 2.0 + $rppd_ring}]
set y_rf_ring [expr {$y_rf - $rf_l / 2.0 - $rppd_ring}]
rect metal1 [expr {$x_res - 0.3}] [expr {$y_riso_ring - 0.08}] [expr {$x_res + 0.3}] [expr {$y_rf_ring + 0.08}]

select top cell
gds write lna_core.gds
quit -noprompt
