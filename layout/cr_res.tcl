# cr_res: every resistor of the core in one row of res_high_po_0p69 units (w 0.69, l 53.5)
# from the kit's generator, with two dummies at each end and a p+ guard ring on VSS.
# Metal1 stubs take each strip end to a metal2 track above (N) or below (S) the row.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cr_res.tcl

# Strip codes: a R2a, b R2b, c R4a, d R4b, r R3, 1 R1, m and n R2a's and R2b's pair (their
# 1/2 unit), k RS4 series unit, K and L RS4 first and second triple, j RS3 series unit, J RS3
# triple, h and H RS2 first and second triple, g RS1 triple, f RS0 sextet, e R3's pair (its
# 1/2 unit), x dummy.
# Each resistor of scripts/gen_res.py is a chain: the side of its first strip end (N or S),
# then its nets and codes in turn. A series code is one group a strip; a parallel code, all
# its strips one group. A chain turns at each group and takes its strips left to right.
set chains {
    {R2a N A a AP m VSS}
    {R2b N B b BP n VSS}
    {R4a N A c C}
    {R4b N B d C}
    {R1  N B 1 EB}
    {R3  N VREF r R3P e S4}
    {RS4 N S4 k P1 K P2 L S3}
    {RS3 N S3 j Q1 J S2}
    {RS2 N S2 h Q2 H S1}
    {RS1 N S1 g S0}
    {RS0 S S0 f VSS}
}
set series {a b c d r 1 k j}

# The row: `right` from the centre outward, mirrored on the left with the second triple of
# RS4 and RS2 (L, H) in place of the first (K, h), and `middle` between the halves, one strip
# of each code with an odd count. So R2a and R2b (abba), R4a and R4b (cddc), R1, RS4, RS2
# and RS0 sit on the centre. In the middle, R1's odd unit is on the centre, R4a's and R4b's
# odd three (cdd 1 ccd: c at -3 +1 +2, d at -2 -1 +3) centred around it; e (R3's 1/3-unit
# triple) and j (RS3's unit, in series in the VREF chain) four strips either side and J and g
# (units of the RS3 and RS1 triples) five either side, so the chain VREF-VSS is centred as a
# whole. R3 alone sits 0.016 strip off, RS3 and RS1 alone 2.6 and 1.7 strips: in units of
# nominal R3 that is under 0.02, 0.11 and 0.02 strip.
# The segments are next to the middle; R3 and R1 are spread through R2 at its rms (73 strips),
# R4 a little closer (65: 100 ppm of R4/R2 moves VREF by 2 uV, signoff/cr_res.toml);
# the log prints each resistor's centroid and rms in strips.
# To change R1 or R4, after scripts/gen_res.py and the counts at the top of
# benches/res_ratio_measure.ctl (the log then shows the new centroids):
#   R1 by two series units: add or take one 1 in `right` (it lands on both sides).
#   R1 by one: for 4 series units take the 1 out of the middle, for 6 move it into `right`;
#     N1, N2 and EB then change sides: move them between track(N) and track(S).
#   R4a and R4b by two units each: add cd, or a cddc becomes cd, in `right`.
#   R4a and R4b by one: today's odd count (21) has cdd and ccd in the middle and `right`
#     keeps (R4 - 3) / 2 of each, with C on S; for an even count take them out of the middle
#     ("J e 1 j g"), keep R4 / 2 of each in `right` and move C to track(N). With an even R1
#     and an odd R4, a dummy x takes the centre: "J e cdd x ccd j g".
set middle "J r cdd x ccd j g"
set right {
    e kKKK hhh J g fff
    abba cddc abba r cddc r abba r abba r 1 abba mn r r abba 1 abba abba r
    cddc r abba r abba r abba 1 cd r abba r r abba abba cddc abba r ab
}
proc mirrored {middle right} {
    set half [join $right ""]
    set left [string map {K L L K h H H h} [string reverse $half]]
    return "xx$left[join $middle ""]${half}xx"
}
set seq [mirrored $middle $right]

# metal2 tracks, the row outward; a code's letter and _ is the chain's joints. The series
# codes of R2a, R2b, R4a, R4b, R3 and R1 take track numbers that add up to 5 over N and S:
# equal stub lengths per unit. Nets may share a track where their spans stay a pitch apart
# (the script checks that, and that no net but VSS has strip ends on both sides).
set track(N) {a_* b_* c_* d_* {r_* VREF} 1_* A B VSS AP BP EB S4 P1 S3 S2 S1}
set track(S) {1_* r_* d_* c_* b_* a_* k_* P2 Q1 Q2 S0 R3P VSS C}
set ports {A B C EB VREF S4 S3 S2 S1 S0 VSS}

set pitch 1.17 ;# strip pitch of the generator
set sw 0.5     ;# metal1 stub width
set tw 0.8     ;# metal2 track width
set tp 1.1     ;# track pitch

drc off
cellname create cr_res
load cr_res
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 row w 0.69 l 53.5 \
    nx [string length $seq] guard 1 viagl 100 viagr 100
units microns
select cell row
lassign [box values] llx lly urx ury
select clear
# The generator's geometry: strip 0 at 1.175 from the left, end pads 0.86-2.965 from each
# end, the ring's metal1 0.265 inside the left and right edges
set x0 [expr {$llx + 1.175}]
set padn [expr {$ury - 1.9}]
set pads [expr {$lly + 1.9}]
set ringl [expr {$llx + 0.265}]
set ringr [expr {$urx - 0.265}]
proc ytrack {side t} {
    global lly ury tp
    expr {$side eq "N" ? $ury + 0.8 + $t * $tp : $lly - 0.8 - $t * $tp}
}
proc via {x y} {
    global sw tw
    rect via1 [expr {$x - $sw / 2 + 0.02}] [expr {$y - $tw / 2 + 0.02}] \
        [expr {$x + $sw / 2 - 0.02}] [expr {$y + $tw / 2 - 0.02}]
}
proc track_of {side name} {
    global track
    set t 0
    foreach pats $track($side) {
        foreach p $pats { if {[string match $p $name]} { return $t } }
        incr t
    }
    error "no track for $name on $side: add it to track($side)"
}
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# The net at each strip end, chain by chain; weight(i) is the strip's share of its resistor
# (1 / n^2 in a group of n), for the centroids
set centre [expr {([string length $seq] - 1) / 2.0}]
foreach chain $chains {
    lassign $chain name side from
    set sum($name) 0.0
    set moment($name) 0.0
    set second($name) 0.0
    foreach {code to} [lrange $chain 3 end] {
        set strips [lsearch -all -exact [split $seq ""] $code]
        if {$strips eq ""} { error "code $code of $name is not in the row" }
        set groups [expr {$code in $series ? $strips : [list $strips]}]
        set n 0
        foreach group $groups {
            incr n
            set next [expr {$n == [llength $groups] ? $to : "${code}_$n"}]
            set other [dict get {N S S N} $side]
            foreach i $group {
                set net($i,$side) $from
                set net($i,$other) $next
                set w [expr {1.0 / [llength $group] ** 2}]
                set x [expr {$i - $centre}]
                set sum($name) [expr {$sum($name) + $w}]
                set moment($name) [expr {$moment($name) + $w * $x}]
                set second($name) [expr {$second($name) + $w * $x * $x}]
            }
            set from $next
            set side $other
        }
    }
    puts [format "cr_res: %-3s %6.3f units, centroid %+.3f strips, rms %.2f" $name $sum($name) \
        [expr {$moment($name) / $sum($name)}] [expr {sqrt($second($name) / $sum($name))}]]
}
for {set i 0} {$i < [string length $seq]} {incr i} {
    if {[string index $seq $i] eq "x"} {
        set net($i,N) VSS
        set net($i,S) VSS
    }
    if {![info exists net($i,N)]} { error "strip $i ([string index $seq $i]) is in no chain" }
}

# Stubs and vias; each net's track spans its vias
foreach key [array names net] {
    lassign [split $key ,] i side
    set name $net($key)
    set t [track_of $side $name]
    set x [expr {$x0 + $i * $pitch}]
    set y [ytrack $side $t]
    set pad [expr {$side eq "N" ? $padn : $pads}]
    set end [expr {$side eq "N" ? $y + $tw / 2 + 0.1 : $y - $tw / 2 - 0.1}]
    rect m1 [expr {$x - $sw / 2}] $pad [expr {$x + $sw / 2}] $end
    via $x $y
    set k "$name,$side,$t"
    if {[info exists span($k)]} {
        lassign $span($k) a b
        set span($k) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($k) [list $x $x]
    }
}
# VSS reaches the ring's metal at both ends, on both sides
foreach side {N S} {
    set t [track_of $side VSS]
    set y [ytrack $side $t]
    set span(VSS,$side,$t) [list $ringl $ringr]
    foreach x [list $ringl $ringr] {
        if {$side eq "N"} {
            rect m1 [expr {$x - $sw / 2}] [expr {$ury - 1}] [expr {$x + $sw / 2}] [expr {$y + $tw / 2 + 0.1}]
        } else {
            rect m1 [expr {$x - $sw / 2}] [expr {$lly + 1}] [expr {$x + $sw / 2}] [expr {$y - $tw / 2 - 0.1}]
        }
        via $x $y
    }
}
# Only one side for every other net, and no two nets' spans on one track may meet
foreach k [array names span] {
    lassign [split $k ,] name side t
    if {$name ne "VSS" && [info exists sides($name)] && $sides($name) ne $side} {
        error "$name has strip ends on both sides: start a chain on the other side"
    }
    set sides($name) $side
    lappend ontrack($side,$t) [concat $span($k) [list $name]]
}
foreach st [array names ontrack] {
    set end ""
    foreach s [lsort -real -index 0 $ontrack($st)] {
        lassign $s a b name
        if {$end ne "" && $a - $end < $pitch - 0.01} { error "track $st: $last and $name meet" }
        if {$end eq "" || $b > $end} { set end $b; set last $name }
    }
}
foreach k [lsort [array names span]] {
    lassign [split $k ,] name side t
    lassign $span($k) a b
    set y [ytrack $side $t]
    rect m2 [expr {$a - $sw / 2 - 0.1}] [expr {$y - $tw / 2}] [expr {$b + $sw / 2 + 0.1}] [expr {$y + $tw / 2}]
    if {$name in $ports && ![info exists labelled($name)]} {
        box values [expr {$a - 0.1}]um [expr {$y - 0.1}]um [expr {$a + 0.1}]um [expr {$y + 0.1}]um
        label $name c m2
        port make [expr {[lsearch $ports $name] + 1}]
        set labelled($name) 1
    }
}

select top cell
puts "cr_res: [string length $seq] strips, [llength [array names net]] strip ends, area [box values]"
file mkdir build/layout
gds write build/layout/cr_res.gds
quit -noprompt
