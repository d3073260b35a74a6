# cr_res: every resistor of the core in one row of res_high_po_0p69 units (w 0.69, l 53.5)
# from the kit's generator, with two dummies at each end and a p+ guard ring on VSS.
# Metal1 stubs take each strip end to a metal2 track above (N) or below (S) the row.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cr_res.tcl

# Strip codes: a R2a, b R2b, r R3, 1 R1 series unit, 2 R1 pair, 4 R1 quad,
# k RS4, j RS3, h RS2, g RS1, f RS0, x dummy.
# Right half from the centre outward. The left half mirrors it, except the four middle
# strips that hold the odd units: r a | b j. So R1, R2a + R2b, R3 + RS3 and every other
# segment share the centre; R2a and R2b alone sit 1/102 strip either side of it.
# R3 and R1 spread like R2 (same rms distance); abba keeps R2a and R2b alike.
set body "khggffff4abrbaabbra1abbraabbarabbaarb2baarbbaabrbaabbraa1bbraabbarab4barab"
set seq "xx[string reverse ar$body]bj${body}xx"

# series: start net, end net, side of the start (a chain runs left to right and turns
# at each strip); parallel: net on N, net on S
array set group {
    a {A VSS N}     b {B VSS N}     r {VREF S4 N}   1 {B N1 N}
    k {S4 S3 S}     j {S3 S2 S}
    2 {N1 N2}       4 {EB N2}       h {S2 S1}       g {S0 S1}       f {S0 VSS}
}
# metal2 tracks, the row outward; a code's letter and _ is the chain's joints. R2a, R2b
# and R3 take track numbers that add up alike over N and S: equal stub lengths per unit.
set track(N) {{a_* A} b_* {r_* VREF} {1_* B} N1 EB S2 S0 k_*}
set track(S) {r_* b_* a_* 1_* N2 VSS S4 S3 S1}
set ports {A B EB VREF S4 S3 S2 S1 S0 VSS}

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
    error "no track for $name"
}
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# The net at each strip end
foreach code [array names group] {
    lassign $group($code) from to side
    set n 0
    set last [expr {[regexp -all $code $seq] - 1}]
    for {set i 0} {$i < [string length $seq]} {incr i} {
        if {[string index $seq $i] ne $code} continue
        if {$side ni {N S}} {
            set net($i,N) $from
            set net($i,S) $to
            continue
        }
        set other [dict get {N S S N} $side]
        set net($i,$side) [expr {$n == 0 ? $from : "${code}_$n"}]
        incr n
        set net($i,$other) [expr {$n > $last ? $to : "${code}_$n"}]
        set side $other
    }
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
# VSS reaches the ring's metal on both sides
set tv [track_of S VSS]
set span(VSS,S,$tv) [list $ringl $ringr]
foreach x [list $ringl $ringr] {
    set y [ytrack S $tv]
    rect m1 [expr {$x - $sw / 2}] [expr {$lly + 1}] [expr {$x + $sw / 2}] [expr {$y - $tw / 2 - 0.1}]
    via $x $y
}
foreach k [array names span] {
    lassign [split $k ,] name side t
    lassign $span($k) a b
    set y [ytrack $side $t]
    rect m2 [expr {$a - $sw / 2 - 0.1}] [expr {$y - $tw / 2}] [expr {$b + $sw / 2 + 0.1}] [expr {$y + $tw / 2}]
    if {$name in $ports} {
        box values [expr {$a - 0.1}]um [expr {$y - 0.1}]um [expr {$a + 0.1}]um [expr {$y + 0.1}]um
        label $name c m2
        port make [expr {[lsearch $ports $name] + 1}]
    }
}

# Dummies: both ends of the two outer strips on each side onto the ring's metal
foreach {x1 x2} [list $ringl [expr {$x0 + $pitch + 0.295}] \
                     $ringr [expr {$x0 + ([string length $seq] - 2) * $pitch - 0.295}]] {
    foreach pad [list $padn $pads] {
        rect m1 $x1 [expr {$pad - 0.5}] $x2 [expr {$pad + 0.5}]
    }
}

select top cell
puts "cr_res: [llength [array names net]] strip ends, area [box values]"
file mkdir build/layout
gds write build/layout/cr_res.gds
quit -noprompt
