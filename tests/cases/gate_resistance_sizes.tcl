# SIZES
set ln 0.2
set wn 2.0 ;# main NMOS and aux finger width
set n_main 10
set n_aux 2
set lp 0.25
set wp 2.5
set n_p 20
set rf_l 2.8

# GATE FEED
set gate_m2 0.44
set feed_w 2.0
set feed_l 1.0 ;# gate row centre to pin

# GENERATOR GEOMETRY
set strip_space 0.3
set gate_m1 0.22

set nf_n [expr {$n_main + $n_aux}]
