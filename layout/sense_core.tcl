drc off

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc wire_across {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc wire_up {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# via cut with its two metals: metal1, 3 and 5 run across, metal2 and 4 up
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer [list m$n m[expr {$n + 1}]] {
        if {$layer eq "m1"} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        } elseif {$layer in {m3 m5}} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        }
    }
}
# stacked vias, with pads on the metals between that meet the minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from && $n % 2 == 0} { rect m$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
        if {$n > $from && $n % 2 == 1} { rect m$n [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }
    }
}

# devices from the kit's generators, placed by the centre of their diffusion; gates are contacted
# in metal1 only, on both sides unless the extra arguments turn one off, and every via is drawn here
array set device {}
array set generated {}
# gate contacts 0.24 um off the diffusion, not the kit's 0.22: at 0.3 um fingers its metal1
# would sit 0.16 um from the contacts' metal1
set gatespace 0.24
proc mos {name kind x y finger l nf {extra {}}} {
    global device generated gatespace
    set key "$kind $finger $l $nf $extra"
    if {![info exists generated($key)]} {
        set save [box values]
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w $finger l $l nf $nf \
            topc 1 botc 1 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 \
            gate_to_polycont $gatespace {*}$extra]
        # the generator leaves the box in the new cell
        eval "box values $save"
    }
    box position [um $x] [um $y]
    getcell $generated($key) child 0 0
    identify $name
    set gap $gatespace
    # the generator moves the gate contact out on a short gate over a narrower finger
    if {$finger < 0.3 && $l < 0.3} { set gap [expr {$gap + (0.3 - $finger) / 2.0}] }
    set device($name) [dict create x $x y $y finger $finger nf $nf pitch [expr {$l + 0.38}] \
        gate [expr {$finger / 2.0 + $gap}]]
    foreach side {1 -1} contact {topc botc} {
        if {[dict exists $extra $contact] && ![dict get $extra $contact]} { continue }
        wire_across m1 [gate_y $name $side] [expr {[gate_x $name 0] - 0.3}] [expr {[gate_x $name [expr {$nf - 1}]] + 0.3}] 0.21
    }
}
proc param {name key} { global device; return [dict get $device($name) $key] }
proc column {name k} { return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * [param $name pitch]}] }
proc gate_x {name k} { return [expr {[column $name $k] + [param $name pitch] / 2.0}] }
proc gate_y {name side} { return [expr {[param $name y] + $side * [param $name gate]}] }

# source or drain column k up or down to a metal3 track at y; the via sits off centre,
# away from the far gate bar, so that narrow devices keep metal2 clear of the gate vias;
# a stub that passes its own device's gate contact takes the via in the middle
proc source_drain {name k y {centred 0}} {
    set x [column $name $k]
    set y0 [param $name y]
    set shift [expr {$centred ? 0.0 : max(0.0, [param $name finger] / 2.0 - 0.175)}]
    set yv [expr {$y > $y0 ? $y0 + $shift : $y0 - $shift}]
    via 1 $x $yv
    if {[param $name finger] < 0.5} {
        # too little metal1 on a narrow device's contact: widen it outwards
        wire_across m1 $yv $x [expr {$k == 0 ? $x - 0.2 : $x + 0.2}] 0.21
    }
    wire_up m2 $x $yv $y
    via 2 $x $y
}
# gate bar (side 1 top, -1 bottom) to a metal3 track at y, through a via at x on the bar
proc gate {name side x y} {
    set yb [gate_y $name $side]
    wire_across m1 $yb [param $name x] $x 0.21
    via 1 $x $yb
    wire_up m2 $x $yb $y
    via 2 $x $y
}
proc track {y x1 x2} { wire_across m3 $y $x1 $x2 }
# metal4 riser from y1 to y2, joined to the metal3 tracks listed
proc riser {x y1 y2 joins} {
    wire_up m4 $x $y1 $y2
    foreach y $joins { via 3 $x $y }
}

proc ptap {x y1 y2} {
    rect psc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect psd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
}
proc ntap {x y1 y2} {
    rect nsc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect nsd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
}
proc ptap_row {y x1 x2} {
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# track positions: a channel is filled from its lower side, 0.42 um a track
proc channel {start names} {
    global at
    set y $start
    foreach name $names {
        if {$name eq "-"} {
            set y [expr {$y + 0.21}]
        } else {
            set at($name) $y
            set y [expr {$y + 0.42}]
        }
    }
    return [expr {$y - 0.42}]
}
proc above {top finger} { global gatespace; return [expr {$top + 0.6 + $finger / 2.0 + $gatespace}] }
proc below {y finger} { global gatespace; return [expr {$y + $finger / 2.0 + $gatespace + 0.6}] }


# pitch-matched column: four bit-line pairs
#
# column pitch 3.2 um, the width of a thin 6T under logic rules (pass gate 0.30/0.13, pull-down
# 0.45/0.13, pull-up 0.15/0.13) across its word line: two pull-down actives (0.45), two pull-up
# actives at their contacts (0.30), 0.31 um from each well edge to the actives on both sides,
# and 0.21 um between the pull-ups and to the next cell, 3.16 um in all; its row pitch is
# 1.10 um, two contacted poly pitches, as the bit-line estimate takes it
set pitch 3.2
set width [expr {4 * $pitch}]
set middle [expr {$width / 2.0}]
proc bl {k} { global pitch; return [expr {$k * $pitch + 0.8}] }
proc blb {k} { global pitch; return [expr {$k * $pitch + 2.4}] }
proc column_middle {k} { global pitch; return [expr {$k * $pitch + 1.6}] }
proc mirror {x} { global width; return [expr {$width - $x}] }

load sense_column -silent
box values 0 0 0 0

# rows from the bottom: latch outputs (n, p), latch core (p, n), isolation switches, preamp (n, p),
# read mux, write mux; tracks of the rows on both sides of a channel are kept apart where their
# stubs could meet; in the pairs' drain channels LN and LNB lie between two supply tracks, with
# TOP or TAIL next to the row, ground tracks keep SAE and SAEB off the gate tracks, and SAEB
# reaches the isolation switches in pieces that are mirror images, so that no edge couples more
# into one latch node than the other: unequal coupling is an offset that only the extracted latch
# shows, and with LN and LNB cut from Cs a tenth of a femtofarad of it is a few millivolts.
set top [channel 0.3 {vss0 nq0 q0}]
set row(out_n) [above $top 1.2]
set top [channel [below $row(out_n) 1.2] {sae1 ln1 nq1}]
set row(out_p) [above $top 1.0]
set top [channel [below $row(out_p) 1.0] {vdd2 q2 vdd3b lnb3 - ln3 vdd3 top3}]
set row(core_p) [above $top 2.0]
set top [channel [below $row(core_p) 2.0] {saeb4 shield4 ln4 - lnb4 shield4b sae4}]
set row(core_n) [above $top 2.0]
set top [channel [below $row(core_n) 2.0] {tail5 shield5 lnb5 - ln5 shield5b isolate5}]
set row(isolate) [above $top 1.0]
set top [channel [below $row(isolate) 1.0] {sn7 rst xfer}]
set row(switch) [above $top 1.0]
set top [channel [below $row(switch) 1.0] {vss6 sn6 - dl vb}]
set row(transfer) [above $top 2.0]
set top [channel [below $row(transfer) 2.0] {rdl rdlb}]
set row(read) [above $top 1.0]
set top [channel [below $row(read) 1.0] {rselb0 rselb1 rselb2 rselb3 - wsel0 wsel1 wsel2 wsel3}]
set row(write) [above $top 1.5]
set top [channel [below $row(write) 1.5] {wdl wdlb}]
set row(tie) [expr {$top + 0.6}]
set height [expr {$row(tie) + 0.4}]

# write mux: nmos, bit line on one column, write line on the other
for {set k 0} {$k < 4} {incr k} {
    mos write$k n [expr {[bl $k] + 0.255}] $row(write) 1.5 0.13 1
    mos writeb$k n [expr {[blb $k] - 0.255}] $row(write) 1.5 0.13 1
    source_drain write$k 1 $at(wdl)
    source_drain writeb$k 0 $at(wdlb)
    via 1 [bl $k] $row(write)
    via 1 [blb $k] $row(write)
    wire_across m1 [gate_y write$k -1] [param write$k x] [param writeb$k x] 0.21
    gate write$k -1 [column_middle $k] $at(wsel$k)
}

# read mux: pmos, two fingers around the bit line, which runs on to the top edge
for {set k 0} {$k < 4} {incr k} {
    mos read$k p [bl $k] $row(read) 1.0 0.13 2
    mos readb$k p [blb $k] $row(read) 1.0 0.13 2
    foreach c {0 2} {
        source_drain read$k $c $at(rdl)
        source_drain readb$k $c $at(rdlb)
    }
    via 1 [bl $k] $row(read)
    via 1 [blb $k] $row(read)
    wire_across m1 [gate_y read$k 1] [param read$k x] [param readb$k x] 0.21
    gate read$k 1 [column_middle $k] $at(rselb$k)
    wire_up m2 [bl $k] $row(read) $height
    wire_up m2 [blb $k] $row(read) $height
}

# transfer pair, mirrored: line columns up, drain columns down, gate at the outer end
foreach {side name line} {-1 transfer rdl 1 transferb rdlb} {
    mos $name p [expr {$middle + $side * 1.8}] $row(transfer) 2.0 0.13 4
    foreach c {0 2 4} { source_drain $name $c $at($line) }
    foreach c {1 3} { source_drain $name $c $at(dl) }
    gate $name -1 [column $name [expr {$side < 0 ? 0 : 4}]] $at(vb)
}

# transfer switch and reset, mirrored
foreach {side switch reset} {-1 switch reset 1 switchb resetb} {
    mos $switch n [expr {$middle + $side * 1.8}] $row(switch) 1.0 0.13 2
    mos $reset n [expr {$middle + $side * 3.5}] $row(switch) 1.0 0.13 1
    foreach c {0 2} { source_drain $switch $c $at(sn6) }
    source_drain $switch 1 $at(dl)
    source_drain $reset [expr {$side < 0 ? 1 : 0}] $at(sn6)
    source_drain $reset [expr {$side < 0 ? 0 : 1}] $at(vss6)
    gate $switch -1 [param $switch x] $at(xfer)
    gate $reset -1 [param $reset x] $at(rst)
}

# latch core, each row H a b H b a H: cross-coupled pairs common-centroid (a drives LN, b drives
# LNB) with a header or tail piece beside every pair device, so that a and b see the same strobe
# gate and the same TOP or TAIL column beside their drains; drains face the header or tail piece,
# gates are contacted on the gate channel's side only
foreach {name offset drain gatenet} {a1 -2.655 ln lnb4 b1 -1.455 lnb ln4 b2 1.455 lnb ln4 a2 2.655 ln lnb4} {
    set x [expr {$middle + $offset}]
    set facing [expr {($offset < 0) == ($name in {a1 a2}) ? 0 : 1}]
    mos pair_n$name n $x $row(core_n) 2.0 0.13 1 {topc 0}
    mos pair_p$name p $x $row(core_p) 2.0 0.13 1 {botc 0}
    source_drain pair_n$name $facing $at(${drain}5)
    source_drain pair_n$name [expr {1 - $facing}] $at(tail5)
    source_drain pair_p$name $facing $at(${drain}3)
    source_drain pair_p$name [expr {1 - $facing}] $at(top3)
    gate pair_n$name -1 $x $at($gatenet)
    gate pair_p$name 1 $x $at($gatenet)
}
# header 1 + 2 + 1 um and tail 0.5 + 1 + 0.5 um; the middle pieces take two fingers with the supply
# in the middle column; supply stubs run to the far supply track, beside the whole drain stubs;
# gate vias as far from the pair gates as the middle pieces' are
foreach {name offset} {a -3.855 middle 0 b 3.855} {
    set x [expr {$middle + $offset}]
    set fingers [expr {$offset == 0 ? 2 : 1}]
    set supply [expr {$offset < 0 ? 0 : 1}]
    mos tail$name n $x $row(core_n) 0.5 0.13 $fingers {topc 0}
    mos head$name p $x $row(core_p) 1.0 0.13 $fingers {botc 0}
    for {set c 0} {$c <= $fingers} {incr c} {
        source_drain tail$name $c $at([expr {$c == $supply ? "shield5b" : "tail5"}])
        source_drain head$name $c $at([expr {$c == $supply ? "vdd3b" : "top3"}])
    }
    set via_x [expr {$offset == 0 ? $x : $x + ($offset < 0 ? -0.255 : 0.255)}]
    gate tail$name -1 $via_x $at(sae4)
    gate head$name 1 $via_x $at(saeb4)
}
# the middle tail's gate stub runs on past SAE's track between the inner pair gates, as the
# inverter's SAE stubs run beside the outer ones; its length evens the extracted latch's offset
set sae_stub 1.4
wire_up m2 $middle $at(sae4) [expr {$at(sae4) - $sae_stub}]

# sae inverter in two mirrored halves at the row ends, so that SAEB stays in the gate channel and
# no SAEB riser runs beside the SAE riser; each half's drain also feeds one isolation switch's gate
foreach side {-1 1} suffix {"" b} {
    set x [expr {$middle + $side * 5.055}]
    set outer [expr {$side < 0 ? 0 : 1}]
    mos sae_p$suffix p $x $row(core_p) 0.5 0.13 1
    mos sae_n$suffix n $x $row(core_n) 0.25 0.13 1
    source_drain sae_p$suffix $outer $at(vdd3)
    source_drain sae_p$suffix [expr {1 - $outer}] $at(saeb4)
    source_drain sae_n$suffix $outer $at(shield5)
    source_drain sae_n$suffix [expr {1 - $outer}] $at(isolate5)
    gate sae_p$suffix 1 [expr {$x + $side * 0.7}] $at(sae4)
    gate sae_n$suffix -1 [expr {$x + $side * 0.7}] $at(sae4)
}

# isolation switches, mirrored under the risers: LN on the inner column, SN on the outer one,
# gate contacted toward the latch and taken to the inverter's drain at the row end
foreach side {-1 1} suffix {"" b} {
    set x [expr {$middle + $side * 2.4}]
    set outer [expr {$side < 0 ? 0 : 1}]
    mos isolate$suffix n $x $row(isolate) 1.0 0.13 1 {topc 0}
    source_drain isolate$suffix [expr {1 - $outer}] $at(isolate5) 1
    source_drain isolate$suffix $outer $at(sn7)
    gate isolate$suffix -1 [expr {$x + $side * 2.4}] $at(isolate5)
}

# output stage: nand and inverter mirrored on each side; gates contacted on the middle channel's
# side only, except under 0.5 um, where the generator's one-sided contact fails metal1 spacing
foreach side {-1 1} suffix {"" b} {
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    foreach {name kind offset finger outer_track inner_track gatenet} {
        nand_sae_p p 1.5 0.3 q2 vdd2 sae1   nand_ln_p p 2.9 0.6 q2 vdd2 ln1   out_p p 4.3 1.0 q2 vdd2 nq1
        nand_sae_n n 1.5 0.8 q0 vss0 sae1   nand_ln_n n 2.9 1.2 nq0 q0 ln1    out_n n 4.3 0.5 q0 vss0 nq1} {
        set x [expr {$middle + $side * $offset}]
        set contacts [expr {$finger < 0.5 ? {} : $kind eq "p" ? {topc 0} : {botc 0}}]
        mos $name$suffix $kind $x $row([expr {$kind eq "p" ? "out_p" : "out_n"}]) $finger 0.13 1 $contacts
        source_drain $name$suffix $outer $at($outer_track)
        source_drain $name$suffix $inner $at($inner_track)
        set via_x $x
        # the narrow nand pmos takes its gate via beside it, clear of its own columns
        if {$name eq "nand_sae_p"} { set via_x [expr {$x - $side * 0.7}] }
        gate $name$suffix [expr {$kind eq "p" ? -1 : 1}] $via_x $at($gatenet)
    }
}

# tracks; the complement side is the mirror image where a net has both
track $at(vss0) 0.3 [mirror 0.3]
foreach {y x1 x2} [list $at(nq0) 3.245 5.0  $at(q0) 1.845 2.7  $at(q0) 3.755 4.645  $at(ln1) 3.3 4.0  $at(nq1) 2.1 5.0 \
        $at(q2) 1.845 2.7  $at(q2) 3.245 5.0  $at(sn6) 3.155 5.11  $at(dl) 4.09 5.11] {
    track $y $x1 $x2
    track $y [mirror $x2] [mirror $x1]
}
foreach y [list $at(rselb0) $at(rselb1) $at(rselb2) $at(rselb3) $at(wsel0) $at(wsel1) $at(wsel2) $at(wsel3)] {
    track $y 0.1 [mirror 0.1]
}
# strobes only as long as their gates need
track $at(sae1) 4.9 [mirror 4.9]
track $at(rst) 2.9 [mirror 2.9]
track $at(xfer) 4.6 [mirror 4.6]
track $at(vdd2) 0.75 [mirror 0.75]
track $at(top3) 2.8 [mirror 2.8]
track $at(tail5) 2.8 [mirror 2.8]
foreach n {3 3b} { track $at(vdd$n) 0.75 [mirror 0.75] }
# supply tracks beside LN and LNB, and between them and the strobes
foreach n {4 4b 5 5b} { track $at(shield$n) 0.3 [mirror 0.3] }

# LN and LNB tracks of equal length, mirror images of each other, so that the strobes and the
# latch's own nodes couple equally into both; the extra lengths carry no via
foreach n {3 5} { track $at(ln$n) 3.49 [mirror 3.49]; track $at(lnb$n) 3.49 [mirror 3.49] }
track $at(ln4) 3.745 [mirror 3.745]
track $at(lnb4) 3.745 [mirror 3.745]
# isolation switches: SAEB from the inverter's drain to the gate, LN and SN to the risers
foreach {y x1 x2} [list $at(isolate5) 1.3 2.0  $at(isolate5) 3.75 4.255  $at(sn7) 3.5 4.0] {
    track $y $x1 $x2
    track $y [mirror $x2] [mirror $x1]
}
track $at(saeb4) 1.6 [mirror 1.6]
track $at(sae4) 0.645 [mirror 0.645]
track $at(vss6) 0.3 [mirror 0.3]
track $at(vb) 3.58 $width
track $at(rdl) 0.29 10.91
track $at(rdlb) 1.89 12.51
track $at(wdl) 0.1 10.91
track $at(wdlb) 0.1 12.49

# metal4 risers: supplies at both edges, LN and LNB beside the pairs and SN and SNB above them in
# line, cut at the isolation switches, outputs, SAE in the middle; the NQ risers keep 0.8 um from
# the LN risers: LN switches NQ, so their coupling counts twice
foreach x [list 0.3 [mirror 0.3]] {
    riser $x $at(vss0) $row(tie) [list $at(vss0) $at(shield4) $at(shield4b) $at(shield5) $at(shield5b) $at(vss6)]
}
foreach x [list 0.75 [mirror 0.75]] { riser $x $row(out_p) $row(transfer) [list $at(vdd2) $at(vdd3) $at(vdd3b)] }
foreach side {-1 1} {
    set ln [expr {$side < 0 ? "ln" : "lnb"}]
    riser [expr {$middle + $side * 2.4}] $at(ln1) $at(isolate5) [list $at(ln1) $at(${ln}3) $at(${ln}4) $at(${ln}5) $at(isolate5)]
    riser [expr {$middle + $side * 2.4}] $at(sn7) $at(sn6) [list $at(sn7) $at(sn6)]
    riser [expr {$middle + $side * 3.7}] $at(q0) $at(q2) [list $at(q0) $at(q2)]
    riser [expr {$middle + $side * 1.4}] $at(nq0) $at(q2) [list $at(nq0) $at(nq1) $at(q2)]
}
riser $middle $at(sae1) $at(sae4) [list $at(sae1) $at(sae4)]
foreach x [list 1.6 [mirror 1.6]] { riser $x $at(saeb4) $at(isolate5) [list $at(saeb4) $at(isolate5)] }

# ties at both edges of every row but the latch core's, whose ends hold the sae inverter, and a
# substrate strip above the write mux
foreach x [list 0.3 [mirror 0.3]] {
    foreach r {out_n isolate switch} {
        ptap $x [expr {$row($r) - 0.5}] [expr {$row($r) + 0.5}]
        stack $x $row($r) 1 4
    }
    stack $x $row(tie) 1 4
}
foreach x [list 0.75 [mirror 0.75]] {
    foreach r {out_p transfer} {
        ntap $x [expr {$row($r) - 0.5}] [expr {$row($r) + 0.5}]
        stack $x $row($r) 1 4
    }
}
ptap_row $row(tie) 0.3 [mirror 0.3]

# wells: latch pmos rows, and read mux with transfer pair; the read mux well
# overhangs the column edge by 0.2 um, where a neighbouring column's well meets it
rect nwell 0 [expr {$row(out_p) - 1.0}] $width [expr {$row(core_p) + 1.35}]
rect nwell -0.2 [expr {$row(transfer) - 1.35}] [expr {$width + 0.2}] [expr {$row(read) + 0.85}]

# sense capacitors over the latch and switch rows, mirrored: top plate to the SN riser
# through a TopMetal1 tab above the plate, bottom plate to the ground riser at the edge
set save [box values]
set cs [magic::gencell_makecell sg13g2::cap_cmim w 4.4 l 4.4 doports 0]
eval "box values $save"
set ycap [expr {($row(core_n) + $row(switch)) / 2.0}]
foreach side {-1 1} {
    set x [expr {$middle + $side * 3.1}]
    box position [um $x] [um $ycap]
    getcell $cs child 0 0
    set riser_x [expr {$middle + $side * 2.4}]
    set tab_y [expr {$ycap + 3.35}]
    rect via5 [expr {$riser_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$tab_y + 0.31}]
    rect m6 [expr {$riser_x - 0.82}] [expr {$ycap - 2.0}] [expr {$riser_x + 0.82}] [expr {$tab_y + 0.82}]
    via 4 $riser_x $tab_y
    set edge [expr {$middle + $side * 6.1}]
    rect m5 [expr {$middle + $side * 6.25}] [expr {$ycap - 0.5}] [expr {$middle + $side * 5.8}] [expr {$ycap + 0.5}]
    via 4 $edge $ycap
}


# vb generator, one a bank, beside the column, drawn at its own origin
load vbgen -silent
box values 0 0 0 0

set top [channel 0.4 {b0_vss b0_nb b0_ns b0_pb}]
set row(bm1) [above $top 0.5]
set top [channel [below $row(bm1) 0.5] {b1_nb}]
set row(bm2) [above $top 0.5]
set top [channel [below $row(bm2) 0.5] {b2_vss b2_nb b2_ns b2_pb}]
set row(bm3) [above $top 0.5]
set top [channel [below $row(bm3) 0.5] {b3_nb}]
set row(bm4) [above $top 0.5]
set top [channel [below $row(bm4) 0.5] {b4_vss b4_nb b4_ns b4_pb - d_vss d_q d_r}]
set row(d_n) [above $top 0.5]
set top [channel [below $row(d_n) 0.5] {d_a d_b d_c}]
set row(d_p) [above $top 2.5]
set top [channel [below $row(d_p) 2.5] {t_vddb t_2 t_3 t_vb t_level}]
set row(pull) [above $top 0.5]
set top [channel [below $row(pull) 0.5] {u_vss u_vb u_tie}]
set vb_width 55.0
set vb_height 27.2

# beta multiplier, 1:4: four rows of b a b with six, three and six fingers, common-centroid;
# b (M2) has its sources on NS, a (M1) is the diode; a's columns swap in the middle two rows,
# which share a channel
foreach r {bm1 bm2 bm3 bm4} gateside {1 -1 1 -1} sdtrack {b0 b2 b2 b4} gatetrack {b1 b1 b3 b3} {
    mos ${r}_b1 n 22.64 $row($r) 0.5 2 6
    mos ${r}_a n 34.25 $row($r) 0.5 2 3
    mos ${r}_b2 n 45.86 $row($r) 0.5 2 6
    foreach d {b1 b2} {
        for {set c 0} {$c <= 6} {incr c} {
            source_drain ${r}_$d $c $at(${sdtrack}_[expr {$c % 2 ? "pb" : "ns"}])
        }
        gate ${r}_$d $gateside [param ${r}_$d x] $at(${gatetrack}_nb)
    }
    set flip [expr {$r in {bm2 bm3}}]
    for {set c 0} {$c <= 3} {incr c} {
        source_drain ${r}_a $c $at(${sdtrack}_[expr {($c + $flip) % 2 ? "vss" : "nb"}])
    }
    gate ${r}_a $gateside 34.25 $at(${gatetrack}_nb)
}
foreach n {b0 b2 b4} {
    track $at(${n}_vss) 14.1 54.1
    track $at(${n}_nb) 30.23 37.82
    track $at(${n}_ns) 13.2 53.0
    track $at(${n}_pb) 17.88 50.62
}
foreach n {b1 b3} { track $at(${n}_nb) 22.64 45.86 }

# divider and sink resistor: rhigh of one unit length, R4 as six units in series, so that R1
# and R4 share one drawn unit
set save [box values]
set unit [magic::gencell_makecell sg13g2::rhigh w 0.5 l 9.5 bar 0 guard 0 vias 0 doports 0]
set r2 [magic::gencell_makecell sg13g2::rhigh w 0.5 l 6.76 bar 0 guard 0 vias 0 doports 0]
set r3 [magic::gencell_makecell sg13g2::rhigh w 0.5 l 5.41 bar 0 guard 0 vias 0 doports 0]
eval "box values $save"
set rbottom [expr {$at(b0_pb) + 0.8}]
foreach name {r1 r4a r4b r4c r4d r4e r4f r3 r2} def [list $unit $unit $unit $unit $unit $unit $unit $r3 $r2] \
        l {9.5 9.5 9.5 9.5 9.5 9.5 9.5 5.41 6.76} i {0 1 2 3 4 5 6 7 8} {
    set x [expr {1.2 + 1.4 * $i}]
    box position [um $x] [um [expr {$rbottom + $l / 2.0 + 0.28}]]
    getcell $def child 0 0
    identify $name
    set res($name) [list $x [expr {$rbottom + $l + 0.56}]]
}
proc head {name end} {
    global res rbottom
    return [list [lindex $res($name) 0] [expr {$end eq "top" ? [lindex $res($name) 1] : $rbottom}]]
}
foreach {a b end} {r1 r4a bottom r4b r4c bottom r4d r4e bottom r4f r3 bottom r4a r4b top r4c r4d top r4e r4f top} {
    lassign [head $a $end] xa ya
    lassign [head $b $end] xb yb
    wire_across m1 $ya $xa $xb 0.21
}
foreach {name end y} [list r1 bottom $at(b0_vss) r3 bottom $at(b0_nb) r2 bottom $at(b0_pb) \
        r1 top $at(d_vss) r3 top 10.5 r2 top 10.5] {
    lassign [head $name $end] x yh
    rect m1 [expr {$x - 0.23}] [expr {$yh - 0.13}] [expr {$x + 0.23}] [expr {$yh + 0.13}]
    via 1 $x $yh
    wire_up m2 $x $yh $y
    via 2 $x $y
}
track $at(b0_vss) 1.2 14.1
track $at(b0_nb) 11.0 13.65
track $at(b0_pb) 12.4 14.6
track $at(d_vss) 1.2 13.2
track 10.5 11.0 12.75

# replica, mirror and eco switch: nmos row below, pmos row (VDDB well) above
mos m10 n 17.0 $row(d_n) 0.5 2 1
mos m14 n 21.0 $row(d_n) 0.15 0.13 1
mos m12 p 16.5 $row(d_p) 2.5 0.13 4
mos m11 p 20.0 $row(d_p) 2.0 0.13 4
mos m13 p 23.75 $row(d_p) 0.3 0.13 1
mos m3 p 26.25 $row(d_p) 2.0 2 1
mos m4 p 29.85 $row(d_p) 2.0 2 1
source_drain m10 0 $at(d_q)
source_drain m10 1 $at(d_vss)
source_drain m14 0 $at(d_q)
source_drain m14 1 $at(d_vss)
gate m10 1 17.0 $at(d_c)
gate m14 1 21.7 $at(d_a)
foreach c {0 2 4} { source_drain m12 $c $at(t_vddb); source_drain m11 $c $at(t_3) }
foreach c {1 3} { source_drain m12 $c $at(t_2); source_drain m11 $c $at(t_2) }
source_drain m13 0 $at(t_2)
source_drain m13 1 $at(t_vddb)
source_drain m3 0 $at(t_2)
source_drain m3 1 $at(t_vddb)
source_drain m4 0 $at(t_vddb)
source_drain m4 1 $at(t_3)
gate m12 -1 16.5 $at(d_b)
gate m11 -1 19.0 $at(d_a)
gate m13 -1 24.45 $at(d_a)
gate m3 -1 26.25 $at(d_b)
gate m4 -1 29.85 $at(d_b)

# start-up: M5 injects from PB into NB while SUB is high; M7, half of M1, outruns the weak M6
# and pulls SUB down once the core carries current
mos m5 n 27.0 $row(d_n) 0.3 0.5 1
mos m7 n 36.5 $row(d_n) 0.5 2 6
# narrow long gates: their contacts are shortened to keep clear of the diffusion contacts
mos m6 p 42.0 $row(d_p) 0.15 20 1 {polycov 50}
source_drain m5 0 $at(d_q)
source_drain m5 1 $at(d_r)
foreach c {0 2 4 6} { source_drain m7 $c $at(d_vss) }
foreach c {1 3 5} { source_drain m7 $c $at(d_a) }
source_drain m6 0 $at(t_vddb)
source_drain m6 1 $at(d_a)
gate m5 1 27.0 $at(d_a)
gate m7 -1 32.0 $at(d_r)
gate m6 -1 42.0 $at(d_c)
track $at(d_q) 26.56 38.27
track $at(d_r) 27.44 32.0
track $at(d_a) 27.0 [column m6 1]

# vb pull-down: M8, half of the replica M11 and beside it on its gate bar, against M9 gives LEVEL;
# M15 and M16 turn it into PULL, the gate of M17; the long nmos take a row of their own
mos m8 p 22.23 $row(d_p) 2.0 0.13 2
mos m15 p 53.3 $row(d_p) 0.3 0.13 1
mos m9 n 24.0 $row(pull) 0.15 16 1 {polycov 50}
mos m16 n 33.5 $row(pull) 0.15 0.13 1
mos m17 n 39.5 $row(pull) 0.5 8 1
foreach c {0 2} { source_drain m8 $c $at(t_3) }
source_drain m8 1 $at(t_level)
source_drain m15 0 $at(t_vb)
source_drain m15 1 $at(t_3)
source_drain m9 0 $at(u_vss)
source_drain m9 1 $at(t_level)
source_drain m16 0 $at(u_vss)
source_drain m16 1 $at(t_vb)
source_drain m17 0 $at(u_vss)
source_drain m17 1 $at(u_vb)
wire_across m1 [gate_y m11 -1] [gate_x m11 3] [gate_x m8 0] 0.21
gate m15 1 54.0 $at(t_level)
gate m9 -1 30.5 $at(t_3)
gate m16 -1 34.2 $at(t_level)
gate m17 -1 39.5 $at(t_vb)
track $at(t_vb) [column m16 1] [column m15 0]
track $at(t_level) [column m8 1] 54.0
track $at(u_vss) 14.1 54.1
track $at(u_vb) 29.5 [column m17 1]
# M15's source from the bottom plate of C2 above it
track $at(t_3) [column m15 1] [expr {[column m15 1] + 0.6}]
stack [column m15 1] $at(t_3) 3 5

track $at(d_vss) 14.1 54.1
track $at(d_q) 15.81 19.0
track $at(d_q) 20.745 22.0
track $at(d_a) 0 19.0
track $at(d_a) 21.7 24.45
track $at(d_b) 16.5 22.0
track $at(d_b) 26.25 38.27
track $at(d_c) 17.0 42.0
track $at(t_vddb) 14.6 54.55
track $at(t_2) 12.75 17.01
track $at(t_2) 19.0 20.51
track $at(t_2) 22.0 23.495
track $at(t_2) 25.06 38.27
track $at(t_3) 13.65 28.5
track $at(t_3) 30.23 31.04
track $at(t_vb) 19.0 29.5

# risers; the caps' top plates are reached through TopMetal1 tabs above the plates
set island [expr {$vb_height + 0.55}]
riser 12.75 10.5 $at(t_2) [list 10.5 $at(t_2)]
riser 13.2 $at(b0_ns) $at(d_vss) [list $at(b0_ns) $at(b2_ns) $at(b4_ns) $at(d_vss)]
riser 13.65 $at(b0_nb) $island [list $at(b0_nb) $at(t_3)]
riser 19.0 $at(d_q) $at(t_vb) [list $at(d_q) $at(d_a) $at(t_2) $at(t_vb)]
riser 22.0 $at(d_q) $at(t_2) [list $at(d_q) $at(d_b) $at(t_2)]
riser 29.5 $at(t_vb) $island [list $at(t_vb) $at(u_vb)]
riser 30.23 $at(b0_nb) $at(t_3) [list $at(b0_nb) $at(b1_nb) $at(b2_nb) $at(b3_nb) $at(b4_nb) $at(d_r) $at(d_c) $at(t_3)]
riser 38.27 $at(b0_pb) $at(t_2) [list $at(b0_pb) $at(b2_pb) $at(b4_pb) $at(d_q) $at(d_b) $at(t_2)]
foreach x {14.1 54.1} { riser $x $at(b0_vss) $at(u_tie) [list $at(b0_vss) $at(b2_vss) $at(b4_vss) $at(d_vss) $at(u_vss)] }
riser 14.6 $at(b0_pb) $at(t_vddb) [list $at(b0_pb) $at(t_vddb)]
riser 54.55 $row(d_p) $at(t_vddb) [list $at(t_vddb)]
stack 28.5 $at(t_3) 3 5

# ties at both ends of each row
foreach x {14.1 54.1} {
    foreach r {bm1 bm2 bm3 bm4 d_n pull} {
        ptap $x [expr {$row($r) - 0.4}] [expr {$row($r) + 0.4}]
        stack $x $row($r) 1 4
    }
}
# substrate strips in the multiplier's gate channels and above the pull-down row, so that no n+
# is far from a tie
foreach y [list $at(b1_nb) $at(b3_nb) $at(u_tie)] {
    ptap_row $y 14.1 54.1
    foreach x {14.1 54.1} { stack $x $y 1 4 }
}
foreach x {14.6 54.55} {
    ntap $x [expr {$row(d_p) - 0.8}] [expr {$row(d_p) + 0.8}]
    stack $x $row(d_p) 1 4
}
rect nwell 14.2 [expr {$row(d_p) - 1.75}] $vb_width [expr {$row(d_p) + 1.75}]

# decoupling caps over the whole cell: C1 (VTAP to VSS) left, C2 (VB to VTAP) right
set save [box values]
set cbig [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]
eval "box values $save"
foreach x {13.6 41.4} tab {13.65 29.5} {
    box position [um $x] [um 13.6]
    getcell $cbig child 0 0
    rect via5 [expr {$tab - 0.31}] [expr {$island - 0.31}] [expr {$tab + 0.31}] [expr {$island + 0.31}]
    rect m6 [expr {$tab - 0.82}] [expr {$island + 0.82}] [expr {$tab + 0.82}] 24.0
    via 4 $tab $island
}
foreach y {3.0 8.0} { via 4 14.1 $y }


# the core: column at the origin, generator beside it with its VB track in line
load sense_core -silent
box values 0 0 0 0
box position 0 0
getcell sense_column child 0 0
set gen_x 16.0
set gen_y [expr {$at(vb) - $at(d_a)}]
box position [um $gen_x] [um $gen_y]
getcell vbgen child 0 0
track $at(vb) $width [expr {$gen_x + 0.5}]

# one ground: the column's edge riser to the generator's VSS plate in metal5
set strap [expr {$gen_y + 1.0}]
rect m5 12.35 [expr {$strap - 0.5}] [expr {$gen_x + 1.0}] [expr {$strap + 0.5}]
foreach y {-0.25 0.25} { via 4 [mirror 0.3] [expr {$strap + $y}] }

# labels on metal: ports, the nets that benches probe, and the generator's inner nodes
proc port_label {name layer x y} { pin $name $layer $x $y; port make }
for {set k 0} {$k < 4} {incr k} {
    port_label BL$k m2 [bl $k] [expr {$height - 0.2}]
    port_label BLB$k m2 [blb $k] [expr {$height - 0.2}]
    port_label RSELB$k m3 0.2 $at(rselb$k)
    port_label WSEL$k m3 0.2 $at(wsel$k)
}
foreach {name layer x y} [list WDL m3 0.2 $at(wdl)  WDLB m3 0.2 $at(wdlb)  RST m3 3.0 $at(rst) \
        XFER m3 4.7 $at(xfer)  SAE m3 5.0 $at(sae1)  Q m3 2.0 $at(q0)  QB m3 [mirror 2.0] $at(q0) \
        VB m3 13.4 $at(vb)  VDD m4 0.75 10.0  VSS m4 0.3 10.0 \
        ECO m3 [expr {$gen_x + 22.6}] [expr {$gen_y + $at(d_a)}] \
        VTAP m4 [expr {$gen_x + 13.65}] [expr {$gen_y + 5.0}] \
        VDDB m4 [expr {$gen_x + 14.6}] [expr {$gen_y + 5.0}]] {
    port_label $name $layer $x $y
}
foreach {name layer x y} [list SN m4 [expr {$middle - 2.4}] $row(switch)  SNB m4 [expr {$middle + 2.4}] $row(switch) \
        xlat.ln m4 [expr {$middle - 2.4}] 10.0  xlat.lnb m4 [expr {$middle + 2.4}] 10.0 \
        RDL m3 0.4 $at(rdl)  RDLB m3 [mirror 0.4] $at(rdlb) \
        xvb.sub m3 [expr {$gen_x + 45.0}] [expr {$gen_y + $at(d_a)}] \
        xvb.pb m4 [expr {$gen_x + 38.27}] [expr {$gen_y + $at(d_b)}] \
        xvb.nb m4 [expr {$gen_x + 30.23}] [expr {$gen_y + $at(d_c)}]] {
    pin $name $layer $x $y
}

gds write sense_core_magic
quit -noprompt
