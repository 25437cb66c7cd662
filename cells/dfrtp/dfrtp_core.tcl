namespace eval dfrtp {
    variable cell ""

    # Gate columns, named after the schematic's device suffixes. The clock
    # inverters share their supply contacts with d on the left and q on the
    # right, so the only diffusion break in both rows is between sr and q.
    variable x
    array set x {
        c0 0.555
        d 1.035  dc 1.515  fc 2.095
        fr 3.035  fm 3.515  m 3.935
        t 4.615  kc 5.295  k 5.845
        ss 6.325  sr 6.805
        q 7.79  c1 8.27
    }

    # Poly contact rows (licon y range). A contact on J sits on a clock jog
    # right under the upper contact of its pair, so that Magic bridges the
    # upper contact's npc to the band.
    variable rows {
        LL {0.785 0.955}
        L  {1.075 1.245}
        J  {1.125 1.295}
        M  {1.195 1.365}
        U  {1.595 1.765}
        UU {1.625 1.795}
    }

    # Diffusion contact li ranges
    variable n_window {0.275 0.615}
    variable n_narrow {0.275 0.605}    ;# over 0.36 um nfets
    variable p_window {2.105 2.445}

    # Metal1 lines
    variable clock_line {0.755 0.985}
    variable reset_line {1.165 1.395}
    variable clock_b_line {1.595 1.825}
}

# PRIMITIVES

proc dfrtp::fet {kind w xc reach_left reach_right} {
    variable cell
    devices::bare $cell $kind $w $xc $reach_left $reach_right
}

# A wide pad takes the 0.08 um poly enclosure along x, so that it is only
# 0.05 um taller than the cut. The li encloses along y unless asked for x.
proc dfrtp::pcut {xc row {pad narrow} {li y}} {
    lassign [row $row] ylo yhi
    set half [expr {[rules::get licon.1] / 2.0}]
    if {$pad eq "wide"} {
        set px [expr {$half + 0.08}]
        set py [expr {$half + 0.05}]
    } else {
        set px [expr {$half + 0.05}]
        set py [expr {$half + 0.08}]
    }
    set yc [expr {($ylo + $yhi) / 2.0}]
    wires::rect poly [expr {$xc - $px}] [expr {$yc - $py}] [expr {$xc + $px}] [expr {$yc + $py}]
    wires::rect pc [expr {$xc - $half}] $ylo [expr {$xc + $half}] $yhi
    if {$li eq "y"} {
        wires::rect locali [expr {$xc - $half}] [expr {$ylo - 0.08}] [expr {$xc + $half}] [expr {$yhi + 0.08}]
    } else {
        wires::rect locali [expr {$xc - $half - 0.08}] $ylo [expr {$xc + $half + 0.08}] $yhi
    }
}

# The landing is wide along x unless asked for y
proc dfrtp::mcon {xc ylo yhi {long x}} {
    set half [expr {[rules::get mcon.1] / 2.0}]
    set yc [expr {($ylo + $yhi) / 2.0}]
    if {$long eq "x"} {
        set ex 0.06
        set ey 0.03
    } else {
        set ex 0.03
        set ey 0.06
    }
    wires::rect mcon [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    wires::rect metal1 [expr {$xc - $half - $ex}] [expr {$yc - $half - $ey}] \
        [expr {$xc + $half + $ex}] [expr {$yc + $half + $ey}]
}

proc dfrtp::row {name} {
    variable rows
    return [dict get $rows $name]
}

proc dfrtp::column {xc y0 y1} {
    wires::rect poly [expr {$xc - 0.075}] $y0 [expr {$xc + 0.075}] $y1
}

proc dfrtp::li {x0 y0 x1 y1} {
    wires::rect locali $x0 $y0 $x1 $y1
}

proc dfrtp::met1 {x0 y0 x1 y1} {
    wires::rect metal1 $x0 $y0 $x1 $y1
}

# Vertical li of width 0.17 centred on xc
proc dfrtp::strap {xc y0 y1} {
    wires::rect locali [expr {$xc - 0.085}] $y0 [expr {$xc + 0.085}] $y1
}

# LAYOUT

# The falling-edge cell is this layout with the first clock inverter landed
# on the clock line and the second on the inverted clock line, so that the
# two flops have the same pins and metal1 and swap masters in a routed block.
proc dfrtp::draw {name sites clock_pin edge} {
    variable cell
    variable x
    variable n_window
    variable n_narrow
    variable p_window
    variable clock_line
    variable reset_line
    variable clock_b_line
    set cell $name
    lassign [row LL] low_lo low_hi
    lassign [row UU] high_lo high_hi
    set n_top [lindex $n_window 1]
    set p_bottom [lindex $p_window 0]

    template::start $cell $sites

    # N ROW
    fet n 0.42 $x(c0) "" 0.325
    fet n 0.36 $x(d) 0.155 0.24
    fet n 0.36 $x(dc) 0.24 0.29
    fet n 0.36 $x(fc) 0.29 0.615
    fet n 0.42 $x(fr) 0.325 0.24
    fet n 0.42 $x(fm) 0.24 0.21
    fet n 0.42 $x(m) 0.21 0.325
    fet n 0.36 $x(t) 0.355 0.34
    fet n 0.36 $x(kc) 0.34 0.225
    fet n 0.42 $x(k) 0.325 0.24
    fet n 0.42 $x(ss) 0.24 0.24
    fet n 0.42 $x(sr) 0.24 ""
    fet n 0.65 $x(q) 0.355 0.325
    fet n 0.42 $x(c1) 0.155 ""

    # P ROW
    fet p 0.64 $x(c0) "" 0.24
    fet p 0.64 $x(d) 0.24 0.325
    fet p 0.42 $x(dc) 0.155 0.29
    fet p 0.42 $x(fc) 0.29 ""
    fet p 0.42 $x(fr) "" 0.24
    fet p 0.42 $x(fm) 0.24 0.21
    fet p 0.42 $x(m) 0.21 0.34
    fet p 0.42 $x(t) 0.34 0.34
    fet p 0.42 $x(kc) 0.34 0.275
    fet p 0.42 $x(k) 0.275 0.24
    fet p 0.42 $x(ss) 0.24 0.23
    fet p 0.42 $x(sr) 0.25 ""
    fet p 1.0 $x(q) "" 0.24
    fet p 1.0 $x(c1) 0.24 ""

    # SHARED GATES
    foreach gate {c0 c1 d fr fm m k ss sr q} {
        column $x($gate) 0.6 2.1
    }

    # CLOCKED PAIRS
    # The clock crosses from the n half of fc (t) to the p half of dc (kc)
    # on a poly jog under the drain wall between them, and the other halves
    # take contacts above and below the jog.
    set jog_lo 1.215
    set jog_hi 1.365
    foreach {left right} {dc fc t kc} {
        wires::rect poly [expr {$x($left) - 0.075}] $jog_lo [expr {$x($right) + 0.075}] $jog_hi
    }
    foreach gate {dc kc} {
        column $x($gate) 0.6 $low_hi
        column $x($gate) $jog_lo 2.1
    }
    foreach gate {fc t} {
        column $x($gate) 0.6 $jog_hi
        column $x($gate) [expr {$high_lo - 0.05}] 2.1
    }

    # POLY CONTACTS
    # The q contact stands left of the Q drain, on a poly tab under the
    # output's li, so that t reaches it without crossing Q. The c1 contact
    # sits 0.06 um left of its column to clear the output strap at the wall.
    set fc_contact [expr {$x(fc) + 0.1}]
    set c1_contact [expr {$x(c1) - 0.06}]
    set q_contact [expr {$x(q) - 0.45}]
    pcut $x(c0) L
    pcut $c1_contact L
    pcut $x(d) M
    pcut $x(dc) LL wide
    pcut $fc_contact J wide
    pcut $fc_contact UU wide
    pcut $x(fr) M
    pcut $x(fm) U
    pcut $x(m) L
    pcut $x(t) J wide
    pcut $x(t) UU wide
    pcut $x(kc) LL wide
    pcut $x(k) L narrow x
    pcut $x(ss) L
    pcut $x(sr) M
    pcut $q_contact L narrow x
    lassign [row L] tab_lo tab_hi
    wires::rect poly $q_contact [expr {$tab_lo - 0.08}] $x(q) [expr {$tab_hi + 0.08}]

    # DRAIN CONTACTS
    set clock_b_x [expr {$x(c0) - 0.21}]
    set clock_x [expr {$x(c1) + 0.21}]
    set m_wall [expr {$x(dc) + 0.34}]
    set mq_wall [expr {$x(m) + 0.34}]
    set s_wall [expr {$x(t) + 0.34}]
    set pull_up_fc [expr {$x(fc) + 0.21}]
    set pull_up_fr [expr {$x(fr) + 0.24}]
    set nand_p [expr {$x(ss) + 0.21}]
    set nand_n [expr {$x(sr) + 0.21}]
    set q_x [expr {$x(q) - 0.21}]
    foreach {type xc window} [list \
        ndc $clock_b_x $n_window  pdc $clock_b_x $p_window \
        ndc $clock_x $n_window  pdc $clock_x $p_window \
        ndc $m_wall $n_narrow  pdc $m_wall $p_window \
        pdc $pull_up_fc $p_window  pdc $pull_up_fr $p_window \
        ndc $mq_wall $n_narrow  pdc $mq_wall $p_window \
        ndc $s_wall $n_narrow  pdc $s_wall $p_window \
        pdc $nand_p $p_window  ndc $nand_n $n_window \
        pdc $q_x {1.505 2.465} \
    ] {
        wires::diffusion_cuts $type $xc {*}$window
    }

    # SUPPLIES
    # The cuts sit next to the rails, so that their li ends clear of the
    # track under the gate contacts.
    foreach xc [list [expr {$x(c0) + 0.24}] [expr {$x(fm) + 0.21}] [expr {$x(k) + 0.24}] \
        [expr {$x(q) + 0.24}]] {
        wires::diffusion_cuts ndc $xc 0.215 0.545
        strap $xc 0 0.545
    }
    foreach xc [list [expr {$x(c0) + 0.24}] [expr {$x(fr) - 0.21}] [expr {$x(fm) + 0.21}] \
        [expr {$x(k) + 0.24}] [expr {$x(sr) + 0.21}] [expr {$x(q) + 0.24}]] {
        wires::diffusion_cuts pdc $xc 2.175 2.505
        strap $xc 2.175 2.72
    }

    # CLOCK INVERTERS
    # The first output rises the full height at the left wall. The second
    # inverter's gate and output each rise past both clock lines, and the
    # edge decides which line each one lands on.
    set clock_b_wall 0.2
    set clock_wall [expr {$clock_x + 0.07}]
    li 0.115 [lindex $n_window 0] [expr {$clock_b_x + 0.085}] $n_top
    li 0.115 $p_bottom [expr {$clock_b_x + 0.085}] [lindex $p_window 1]
    strap $clock_b_wall [lindex $n_window 0] [lindex $p_window 1]
    strap $c1_contact $low_lo $high_hi
    strap $clock_wall [lindex $n_window 0] [lindex $p_window 1]
    if {$edge eq "rising"} {
        set landings [list $clock_b_wall $high_lo $high_hi $c1_contact $high_lo $high_hi \
            $clock_wall $low_lo $low_hi]
    } else {
        set landings [list $clock_b_wall $low_lo $low_hi $c1_contact $low_lo $low_hi \
            $clock_wall $high_lo $high_hi]
    }
    foreach {xc lo hi} $landings {
        mcon $xc $lo $hi y
    }

    # CLOCK LINES
    # Jog contacts reach the clock line down their own column, and the
    # lower contacts of dc and kc reach the inverted clock line up theirs.
    foreach xc [list $fc_contact $x(t)] {
        strap $xc $low_lo [lindex [row J] 1]
        mcon $xc $low_lo $low_hi
        mcon $xc $high_lo $high_hi
    }
    foreach xc [list $x(dc) $x(kc)] {
        strap $xc $low_lo [expr {$high_hi + 0.08}]
        mcon $xc $high_lo $high_hi
    }
    # Both lines run from wall to wall in both cells, with a landing's
    # metal1 at both rows over each inverter strap, so that the two cells'
    # metal1 is the same and a routed block can swap one for the other.
    set line_end [expr {$clock_wall + 0.115}]
    met1 0.085 [lindex $clock_line 0] $line_end [lindex $clock_line 1]
    met1 0.085 [lindex $clock_b_line 0] $line_end [lindex $clock_b_line 1]
    foreach {left right} [list $clock_b_wall $clock_b_wall $c1_contact $clock_wall] {
        foreach {lo hi} [list $low_lo $low_hi $high_lo $high_hi] {
            met1 [expr {$left - 0.115}] [expr {$lo - 0.06}] [expr {$right + 0.115}] [expr {$hi + 0.06}]
        }
    }

    # MASTER NODE
    # m runs under fc at the n contact level, then on the track under the
    # gate contacts to the master inverter.
    strap $m_wall [lindex $n_narrow 0] [lindex $p_window 1]
    set m_rise [expr {$fc_contact + 0.34}]
    li [expr {$m_wall - 0.085}] 0.3 [expr {$m_rise + 0.085}] 0.47
    strap $m_rise 0.3 0.905
    li [expr {$m_rise - 0.085}] 0.735 [expr {$x(m) + 0.085}] 0.905
    strap $x(m) 0.735 1.245

    # KEEPER PULL-UP
    # The fc drain meets the node between the fr and fm pfets over their
    # VPWR contact on a metal1 jumper.
    mcon $pull_up_fc 2.105 2.275
    mcon $pull_up_fr 2.105 2.275
    met1 [expr {$pull_up_fc - 0.145}] 2.075 [expr {$pull_up_fr + 0.145}] 2.305

    # RESET
    mcon $x(fr) {*}[row M]
    mcon $x(sr) {*}[row M]
    met1 [expr {$x(fr) - 0.145}] [lindex $reset_line 0] [expr {$x(sr) + 0.145}] [lindex $reset_line 1]

    # MASTER OUTPUT
    strap $mq_wall [lindex $n_narrow 0] [lindex $p_window 1]
    li [expr {$x(fm) - 0.085}] 1.595 [expr {$mq_wall + 0.085}] 1.765

    # SLAVE NODE
    strap $s_wall [lindex $n_narrow 0] [lindex $p_window 1]
    set s_rise [expr {$x(kc) + 0.34}]
    li [expr {$s_wall - 0.085}] 0.3 [expr {$s_rise + 0.085}] 0.47
    strap $s_rise 0.3 0.905
    li [expr {$s_rise - 0.085}] 0.735 [expr {$x(ss) + 0.085}] 0.905
    strap $x(ss) 0.735 1.245

    # NAND OUTPUT
    # Raised 0.02 um over the contact row to clear the sr contact's li
    set t_wall [expr {$x(sr) + 0.34}]
    strap $nand_p 1.615 [lindex $p_window 1]
    li [expr {$nand_n - 0.085}] [lindex $n_window 0] [expr {$t_wall + 0.085}] $n_top
    strap $t_wall [lindex $n_window 0] 1.785
    li [expr {$x(k) - 0.085}] 1.615 [expr {$t_wall + 0.085}] 1.785
    strap $x(k) 1.075 1.785
    li [expr {$t_wall - 0.085}] $tab_lo $q_contact $tab_hi

    # OUTPUT
    # The n drain's li encloses its cuts along x, so that it stays clear of
    # the q gate contact above. The drains meet over the q gate.
    set cut [rules::get licon.1]
    foreach y0 {0.335 0.675} {
        wires::rect ndc [expr {$q_x - $cut / 2}] $y0 [expr {$q_x + $cut / 2}] [expr {$y0 + $cut}]
    }
    li [expr {$q_x - 0.165}] 0.335 [expr {$q_x + 0.165}] 0.845
    set q_jog [expr {$x(q) + 0.08}]
    li [expr {$q_x - 0.165}] 0.715 [expr {$q_jog + 0.085}] 0.885
    strap $q_jog 0.715 1.675
    li [expr {$q_x - 0.085}] 1.505 [expr {$q_jog + 0.085}] 1.675

    # PINS
    # The d contact's li is widened over the D pin, so that the two make one
    # rectangle without a sliver narrower than li.1.
    set d_pin 2
    li [expr {$x(d) - 0.085}] 1.105 [expr {0.23 + 0.46 * $d_pin + 0.085}] [expr {[lindex [row M] 1] + 0.08}]
    template::pin $clock_pin 1 3 input
    template::pin D $d_pin 3 input
    template::pin RESET_B 6 3 input
    template::pin Q 16 1 output
}
