# ensmill_core: the drawn amplifier core (input, gain, output, comp, the
# bare range's load), drawn
# from the kit's device generators and wired by a few straight-segment procs.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ensmill_core.tcl
# Writes build/layout/ensmill_core.gds (and the generated device cells).
#
# Floorplan (x to the right, y up): a horizontal channel of metal2 tracks,
# one a net; NMOS devices and the resistor string below it, PMOS devices,
# stage 2's sink and N3 (v2's devices in one row), the mirror's resistors,
# Rz and the MIM arrays above it. The bare range's load on out (resistor,
# stacked array, switch) ends the bottom row, under Cz and CSMC, where the
# row was empty: its 29 um units add 20 um of height there and no width
# (at the top row's end they would add 167 um of width). Every terminal
# reaches its track by one vertical metal3 drop (metal4 for MIM top
# plates); v2's and vx's join on metal2 at the row's edge first; the
# load's inner nets a and nb are wired between neighbours, off the
# channel. Supplies run on metal1 rails at the rows' outer edges; a source
# on its body's net is strapped to the body ring on metal1, the ring to
# the rail.

set OUT build/layout
file mkdir $OUT/cells

# ---------------------------------------------------------------------------
# Device table: mirrors cells/ensmill_{input,gain,output,comp,bare}.spice. A
# schematic resize is an edit here. MOS: generator, w (a finger), l, nf,
# nets d g s b. Wider schematic devices are split into fingers (w x nf is
# the schematic's w x m); matched ones into single-finger units for ABBA.
# A resize is an edit of a row here (w, l, nf; a resistor's w, l; a MIM's
# unit side and array); a new net also needs a place in `tracks` or
# `local` (the script stops on a net in neither), a new device a place in
# a row. LVS (signoff extract signoff/ensmill_core.toml ensmill_core)
# checks the table against the schematic in seconds.
#   XMT   tail 10/2: 2 fingers of 5, drains out, source on the ring
#   XM1*, XM2*  pair 12/4 a side: two 6/4 units each, A B B A
#   XDN*, XDP*  dummies at the ends of the pair's and the mirror's rows,
#               every terminal on the ring's net (dropped by LVS)
#   XM4*, XM3*  mirror 32/1 a side: two 16/1 units each, A B B A (diode
#               A), each unit in its own n-well on its source (s4, s3), the
#               ring strapped to the source and dropped to its track; one
#               finger a unit (two of 6 put vx's drain strap over the
#               source: inner_light 40.04 against 41.70 deg, L20, L21)
#   XRM4*, XRM3*  the input's XR4, XR3 (vdd to s4, s3; renamed here apart
#               from the string's XR1..XR5), 86.8 um each: each folded
#               in two segments joined at their far ends (LVS merges the
#               series pair), the four side by side, same way up, 1 um
#               apart, next to the mirror; vdd ends in the middle, s4 next
#               to the mirror (four of 17 um made the row 35 um longer and
#               v2 12.5 fF, L19)
#   XN3   2/0.25; XND, XNO diode 1/1 m=2 and output NMOS 1/1 m=4: fingers
#   XDV2  v2's clamp diode to v3, 0.42/0.5, in v2's row left of N3 (on
#         N3's right it read 0.06 deg less of inner_light at ss_cold)
#   XMCL, XNCL  v3 clamp follower and its replica 8/0.5: two fingers of 4
#   XNDR  the clamp's replica diode 1/1 m=8: eight fingers
#   XPCL  the replica's feed 4/1 (gate pbias), beside stage 3's source
#   XP2   6.5/0.75; XPO 6.5/0.75 m=10: ten fingers, beside P2 (gate v1)
#   XP3   stage 3's source 100/1: ten fingers of 10 (a row's height)
#   XTN, XTP    the range's TG, single fingers, at the string's vc end
#   XSWa, XSWb  the bare load's switch 5/0.15 m=2 (gate sel_bare), two
#               single-finger devices: at l = 0.15 the generator puts a
#               two-finger device's gate contacts one top, one bottom, and
#               the gate strap between them shorts the stripes
#               (notes/layout-bare-switch-gate-contacts.md)
# ---------------------------------------------------------------------------
set NL sky130_fd_pr__nfet_01v8_lvt
set NR sky130_fd_pr__nfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set PR sky130_fd_pr__pfet_01v8

#        inst  gen  w    l    nf  d     g          s     b
set mos {
  XMT    NR    5    2    2   tail  nbias      vss   vss
  XDN1   NL    6    4    1   vss   vss        vss   vss
  XM1a   NL    6    4    1   v1    inp        tail  vss
  XM2a   NL    6    4    1   vx    inn        tail  vss
  XM2b   NL    6    4    1   vx    inn        tail  vss
  XM1b   NL    6    4    1   v1    inp        tail  vss
  XDN2   NL    6    4    1   vss   vss        vss   vss
  XN2L   NR    4.25 2    2   v2    nbias      vss   vss
  XN3    NR    2    0.25 1   v3    v2         vss   vss
  XDV2   NL    0.42 0.5  1   v2    v2         v3    vss
  XMCL   NL    4    0.5  2   vdd   vb         v3    vss
  XNCL   NL    4    0.5  2   vb    vb         vm    vss
  XNDR   NR    1    1    8   vm    vm         vss   vss
  XND    NR    1    1    2   v3    v3         vss   vss
  XNO    NR    1    1    4   out   v3         vss   vss
  XTN    NR    4    0.15 1   vc    sel_light  r4    vss
  XTP    PL    8    0.35 1   vc    sel_light_b r4   vdd
  XDP1   PL    16   1    1   vdd   vdd        vdd   vdd
  XM4a   PL    16   1    1   vx    vx         s4    s4
  XM3a   PL    16   1    1   v1    vx         s3    s3
  XM3b   PL    16   1    1   v1    vx         s3    s3
  XM4b   PL    16   1    1   vx    vx         s4    s4
  XDP2   PL    16   1    1   vdd   vdd        vdd   vdd
  XP2    PL    6.5    0.75 1   v2    v1         vdd   vdd
  XPO    PL    6.5    0.75 10  out   v1         vdd   vdd
  XP3    PR    10   1    10  v3    pbias      vdd   vdd
  XPCL   PR    4    1    1   vb    pbias      vdd   vdd
  XSWa   NR    5    0.15 1   nb    sel_bare   vss   vss
  XSWb   NR    5    0.15 1   nb    sel_bare   vss   vss
}
# Resistors (res_high_po): inst, w, l, nets top bottom. The generator is
# the kit's for that width (0.35, 0.69, 1.41, 2.85 or 5.73 um). The five
# segments snake: R1 top vc, R5 bottom vxc (the string's end); R1..R4 are
# the shorted ones (7.1 um), R5 the kept one (4.3 um). vc and r4, the TG's
# ends, are at the near ends (short drops: in the light range they are the
# string's middle node); vxc (on vx one level up) drops from R5's far end.
# Rz (0.35 x 74 um) is folded in two of 37 um joined at their far ends (LVS
# merges the series pair), in the top row between P2 and Cz: v2 and z2
# both drop from the near ends, beside P2 and Cz. XRB, the bare load's
# 5.73 x 3.5 um, first of the load: out drops from its near end to out's
# track, a leaves from its far end to the array's strap.
set res {
  XRM4b 1.41 43.4  rm4  s4
  XRM4a 1.41 43.4  rm4  vdd
  XRM3a 1.41 43.4  rm3  vdd
  XRM3b 1.41 43.4  rm3  s3
  XR1  0.35  7.1  vc   r1
  XR2  0.35  7.1  r2   r1
  XR3  0.35  7.1  r2   r3
  XR4  0.35  7.1  r4   r3
  XR5  0.35  4.3  r4   vxc
  XRZa 0.35  37   rz   v2
  XRZb 0.35  37   rz   z2
  XRB  5.73  3.5  out  a
}
# MIMs (cap_mim_m3_1): inst, unit side w l, array nx ny, top, bottom, and
# the cap_mim_m3_2 instance stacked over it ("-" for none: its top plate is
# then this one's bottom, its bottom this one's top, unit for unit). Every
# unit is at most 30 x 30 um (the generator's limit, review R2). XCB, the
# bare load's 5 units, is drawn as CSMC is, in the bottom row: its wiring
# is the top row's mirrored (top plates' strap on the channel's side).
set mim {
  XC   29   29    5 1  vc   v3   XC2
  XCZ  18   18    2 2  v3   z2   -
  XC1  12.85 12.85  1 1  vdd  v1   -
  XCB  29   29    5 1  a    nb   XCB2
}
# Row order, left to right. Bottom (NMOS, string): the tail, the pair in
# ABBA between dummies, the v3 clamp, stage 3's diode, the output NMOS,
# then the TG (TN, TP) at the string's vc end and the five segments; then
# the bare load in its circuit's order, out to vss: XRB first (out's
# track runs on 48 um to its drop), XCB, the switch; under Cz and CSMC,
# away from the inner loop's devices and tracks (of those only v3's and
# vc's reach that far, to the top row's MIMs; out's drop crosses v3's).
# Stage 2's sink and stage 3's N3 stand in the top row (below).
set bottom_row {XMT XDN1 XM1a XM2a XM2b XM1b XDN2 XNDR XNCL XMCL XND XNO XTN XTP XR1 XR2 XR3 XR4 XR5 XRB XCB XSWa XSWb}
# Top (PMOS, resistors, MIMs): the mirror in ABBA between dummies and its
# source resistors, stage 3's source and the clamp's feed, C1 (on v1), the
# output PMOS, v2's clamp, N3 and stage 2's sink N2L, stage 2's PMOS
# (gate v1), Rz:
# every device on v2 (the inner loop's most sensitive node: 11 deg of
# inner_light at ss_cold for its 17.6 fF at L8, notes/attempts-layout.md)
# in one row, beside one another, its track next to that row (L28); then
# Cz and CSMC (Cz first: v3's track short, z2's drop beside Rz).
# A rail runs to its row's last MOS, so resistors and MIMs after it are
# clear of it (the bottom row's ends at the bare load's switch: it passes
# 1 um below the string and under XCB's bottom plates).
set top_row {XDP1 XM4a XM3a XM3b XM4b XDP2 XRM4b XRM4a XRM3a XRM3b XP3 XPCL XC1 XPO XDV2 XN3 XN2L XP2 XRZa XRZb XCZ XC}
# Tracks of the channel, bottom to top: nets of the NMOS side low, of the
# PMOS side high, shared nets between (shortens and separates the drops).
# The inner loop's nodes v3, v2, vx, v1 are kept apart by quiet tracks
# (static or heavily loaded: sel_light, nbias, vm, s4, pbias): a few fF of
# track coupling between them cost 1 to 2 deg of inner_light each; v2
# the highest but vdd, its devices all in the top row. sel_bare, a point
# at the bare load's switch, beside sel_light (both static).
set tracks {vss nbias tail inp inn sel_light sel_bare v3 vm vb z2 vxc out vc r4 sel_light_b vx pbias s4 v1 s3 v2 vdd}
# Ports of ensmill_core (cells/ensmill_core.spice) and probed nets.
set ports {vdd vss inp inn out nbias pbias sel_light sel_light_b sel_bare vx vxc}
set probes {v1 v2 v3}
# Nets with no track, each wired between its terminals after placement
# (the bare load's inner nodes, between neighbouring elements).
set local {a nb}

# Layout constants (um): device gap, track pitch and width, drop widths.
set GAP 3.0 ;# between device boxes: room for drops just outside a device
set TP 0.75 ;# track pitch, the least for two via2 pads (0.4 um) on
            ;# neighbouring tracks at one x (met3.2 0.3 um; 0.6 failed):
            ;# a lower channel shortens every drop; tracks 0.3 um wide
set TW 0.3
set DW 0.3  ;# metal3 drop width (the minimum); 0.8 um between drop centres
set DSEP 0.8
# elements followed by the next one at CGAP (the mirror's folded resistors:
# no drop between their segments, only the straps of their joins)
set close {XRM4b XRM4a XRM3a}
set CGAP 1.0

# ---------------------------------------------------------------------------
# Drawing procs (um). Coordinates snap to the 5 nm grid.
# ---------------------------------------------------------------------------
proc g {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
set DRY 0   ;# 1 while a placement is only tried: nothing is painted
proc rect {layer x1 y1 x2 y2} {
  global DRY; if {$DRY} return
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
# a square centred on (x, y) of side s
proc sq {layer x y s} {set x [g $x]; set y [g $y]; set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}
# straight wire, horizontal or vertical, ends grown by half the width
proc wire {layer x1 y1 x2 y2 w} {
  foreach v {x1 y1 x2 y2} {set $v [g [set $v]]}
  set h [expr {$w / 2.0}]
  rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# vias: the contact with its landing pads (enclosures per the kit's rules; a
# lone metal3 pad of a via3 is 0.52 um for the 0.24 um2 minimum area),
# on a grid-snapped centre so that each contact keeps its full size
proc via1 {x y} {set x [g $x]; set y [g $y]; sq via1 $x $y 0.26; rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]; sq m2 $x $y 0.4}
proc via2 {x y} {sq via2 $x $y 0.28; sq m2 $x $y 0.4; sq m3 $x $y 0.4}
proc via3 {x y} {sq via3 $x $y 0.32; sq m3 $x $y 0.52; sq m4 $x $y 0.52}

# ---------------------------------------------------------------------------
# Device geometry, read back from each generated cell's .mag: the bounding
# box, and the metal rectangles merged into connected groups.
# ---------------------------------------------------------------------------
proc magrects {file} {
  set f [open $file]; set layer ""; set r [dict create]
  foreach line [split [read $f] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
      dict lappend r $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
    }
  }
  close $f; return $r
}
proc touch {a b} {
  lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
  expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc union {a b} {
  lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
  list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]
}
# connected groups of rectangles, each as its bounding box
proc groups {rects} {
  set gs {}
  foreach r $rects {
    set merged $r; set keep {}
    foreach gr $gs {if {[touch $gr $merged]} {set merged [union $gr $merged]} else {lappend keep $gr}}
    lappend keep $merged; set gs $keep
  }
  # a union may now touch another group: repeat until stable
  set n -1
  while {$n != [llength $gs]} {
    set n [llength $gs]; set out {}
    foreach gr $gs {
      set hit -1
      for {set i 0} {$i < [llength $out]} {incr i} {if {[touch [lindex $out $i] $gr]} {set hit $i; break}}
      if {$hit < 0} {lappend out $gr} else {lset out $hit [union [lindex $out $hit] $gr]}
    }
    set gs $out
  }
  return $gs
}
proc bbox {rd} {
  set b {}
  dict for {layer rs} $rd {
    if {$layer eq "checkpaint"} continue
    foreach r $rs {if {$b eq {}} {set b $r} else {set b [union $b $r]}}
  }
  return $b
}
proc cx {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}
proc cy {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}

# generate a device cell, save it and return {cellname rects}
proc makecell {gen params} {
  global OUT
  set name [magic::gencell_makecell sky130::$gen {*}$params]
  set file $OUT/cells/$name.mag
  if {![info exists ::saved($name)]} {
    load $name; cellname filepath $name [file normalize $OUT/cells]; save; load ensmill_core
    set ::saved($name) 1
  }
  return [list $name [magrects $file]]
}

# ---------------------------------------------------------------------------
# Terminals. Each device gives drops {net x y layer}: a point on its own
# metal from which a vertical drop runs to the net's track. A device of the
# bottom row faces the channel above it (dir 1): gate contacts on top, body
# ring's metal1 at the bottom; the top row is its mirror (dir -1).
# ---------------------------------------------------------------------------
set drops {}     ;# {net x y layer dir}
set stubs {}     ;# {x1 x2 y} body strip to rail, per row
# a net in `local` has no track: its terminal is kept for its own wiring
# (below, after placement)
proc drop {net x y layer dir} {
  global drops local lterm
  if {[lsearch $local $net] >= 0} {
    if {!$::DRY} {lappend lterm($net) [list $x $y $layer]}
    return
  }
  lappend drops [list $net $x $y $layer $dir]
}

# a MOS: straps its stripes, gate and body, returns its drops
proc mos_wire {ox oy rd d gn s b dir rail} {
  global tracks
  set m1 [groups [dict get $rd metal1]]
  set bb [bbox $rd]
  # the body ring's metal1 is the outermost group away from the channel
  set body [lindex [lsort -real -index [expr {$dir > 0 ? 1 : 3}] $m1] [expr {$dir > 0 ? 0 : "end"}]]
  set sd {}; set gates {}
  foreach r $m1 {
    if {$r eq $body} continue
    if {[lindex $r 3] - [lindex $r 1] > 0.35} {lappend sd $r} else {lappend gates $r}
  }
  set sd [lsort -real -command {apply {{a b} {expr {[cx $a] < [cx $b] ? -1 : 1}}}} $sd]
  set yc [cy [lindex $sd 0]]; set h [expr {[lindex $sd 0 3] - [lindex $sd 0 1]}]
  set xs {}; foreach r $sd {lappend xs [expr {$ox + [cx $r]}]}
  set x0 [lindex $xs 0]; set xr [expr {$ox + [lindex $bb 2]}]
  # drain strap nearer the channel when the source needs one too; on a
  # stripe under 1 um (v2's clamp, 0.42 um) both stay at its middle, or
  # the drain's via1 pad comes within 0.14 um of the gate's metal1 (met1.2)
  set yD [expr {$oy + $yc}]; set yS $yD
  if {$s ne $b && $h >= 1.0} {set yD [expr {$yD + $dir * $h / 4.0}]; set yS [expr {$yS - $dir * $h / 4.0}]}
  set ybody [expr {$oy + [cy $body]}]
  # stripes: even are drains, odd sources; one on the body's net is strapped
  # to the body ring on metal1, the others join on a metal2 strap
  foreach {net parity y} [list $d 0 $yD $s 1 $yS] {
    set xl {}
    for {set k $parity} {$k < [llength $xs]} {incr k 2} {
      set r [lindex $sd $k]
      if {$net eq $b} {
        rect m1 [expr {$ox + [lindex $r 0]}] [expr {$oy + [cy $r]}] [expr {$ox + [lindex $r 2]}] $ybody
      } else {via1 [lindex $xs $k] $y; lappend xl [lindex $xs $k]}
    }
    if {$xl eq {}} continue
    if {$parity == 0} {
      # drains: the drop at the first drain, left of the device
      if {[llength $xl] > 1} {wire m2 [lindex $xl 0] $y [lindex $xl end] $y 0.4}
      drop $net [lindex $xl 0] $y m2 $dir
    } else {
      # sources: a metal2 jog out of the device's right side
      wire m2 [lindex $xl 0] $y [expr {$xr + 0.2}] $y 0.4
      drop $net [expr {$xr + 0.2}] $y m2 $dir
    }
  }
  # gate: the fingers' contacts joined on metal1, out past the first stripe
  set gx1 [expr {$x0 - 1.0}]; set gx2 $gx1; set gy1 1e9; set gy2 -1e9
  foreach r $gates {
    set gx2 [expr {max($gx2, $ox + [lindex $r 2])}]
    set gy1 [expr {min($gy1, $oy + [lindex $r 1])}]; set gy2 [expr {max($gy2, $oy + [lindex $r 3])}]
  }
  rect m1 [expr {$gx1 - 0.13}] $gy1 $gx2 $gy2
  drop $gn $gx1 [expr {($gy1 + $gy2) / 2.0}] m1 $dir
  # body: to the row's rail, or out of the right side to its track
  if {$b eq $rail} {
    global stubs
    lappend stubs [list [expr {$ox + [cx $body] - 0.5}] [expr {$ox + [cx $body] + 0.5}] $ybody $dir]
  } else {
    rect m1 [expr {$ox + [lindex $body 0]}] [expr {$oy + [lindex $body 1]}] [expr {$xr + 1.33}] [expr {$oy + [lindex $body 3]}]
    drop $b [expr {$xr + 1.2}] $ybody m1 $dir
  }
}

# a resistor segment: terminals at its top and bottom; a net met once on a
# side drops from it (the far one from the channel through a metal2 jog to
# the left gap, clear of the near one's drop); a net met twice on a side is
# strapped later
proc res_wire {ox oy rd top bot dir} {
  global tracks rterm rcount local
  set m1 [lsort -real -index 1 [groups [dict get $rd metal1]]]
  set x [expr {$ox + [cx [lindex $m1 0]]}]
  set yb [expr {$oy + [cy [lindex $m1 0]]}]; set yt [expr {$oy + [cy [lindex $m1 end]]}]
  foreach {net y side} [list $top $yt t $bot $yb b] {
    if {!$::DRY} {lappend rterm($side,$net,$dir) [list $x $y]}
    if {$rcount($side,$net) > 1} continue
    if {[lsearch $local $net] >= 0} {drop $net $x $y m1 $dir; continue}
    if {[lsearch $tracks $net] < 0} continue
    if {($side eq "t") == ($dir > 0)} {drop $net $x $y m1 $dir; continue}
    via1 $x $y; wire m2 $x $y [expr {$x - 1.5}] $y 0.4
    drop $net [expr {$x - 1.5}] $y m2 $dir
  }
}

# a MIM array: bottom plate drops from its edge nearer the channel on
# metal3; the top plates, one metal4 stub a column out of the unit nearest
# the channel, join on a metal4 strap 1 um outside the array on that side,
# which drops on metal4 from its left end (the end nearer the devices:
# shorter tracks). Drawn for the top row (channel below, dir -1); one in the
# bottom row is its mirror. A local net's bottom plate terminal is the
# array's right edge (x, its middle y, and its span in y).
proc mim_wire {ox oy rd top bot dir stack} {
  global local
  set m3 [bbox [dict create m [dict get $rd metal3]]]
  set m4 [bbox [dict create m [dict get $rd metal4]]]
  # index of a box's edge nearer the channel (y1 in the top row), farther
  set ni [expr {$dir < 0 ? 1 : 3}]; set fi [expr {$dir < 0 ? 3 : 1}]
  # straps and pads of other nets keep 1.34 um from a stacked unit's
  # capm2 (cap2m.11): they sit further out when there is one
  set far [expr {$stack ne {} ? 0.6 : 0.0}]
  set ys [expr {$oy + [lindex $m4 $ni] + $dir * (1.0 + $far)}]
  # one stub a column, from the nearest unit's top plate (mimcapcontact)
  # to the strap, as wide as the generator's own column links
  set cc [lsort -real -index $ni [dict get $rd mimcapcontact]]
  set ynear [lindex $cc [expr {$dir < 0 ? 0 : "end"}] $ni]
  set xs {}
  foreach r [dict get $rd mimcapcontact] {
    if {abs([lindex $r $ni] - $ynear) > 0.001} continue
    set x [expr {$ox + [cx $r]}]
    rect m4 [expr {$x - 0.26}] $ys [expr {$x + 0.26}] [expr {$oy + [lindex $r $ni] - $dir * 1.0}]
    lappend xs $x
  }
  set xs [lsort -real $xs]
  wire m4 [lindex $xs 0] $ys [lindex $xs end] $ys 0.5
  drop $top [lindex $xs 0] $ys m4 $dir
  # a stacked cap_mim_m3_2 unit over each unit, mirrored so that its bottom
  # plate's end tab (metal4, on the top plate's net) lies in the gap left of
  # its column, clear of this array's via3 strips (the array is drawn with
  # 3.5 um more between units for it); its top plates (metal5) join on one
  # metal5 strip a column, which lands on the bottom plates' strap beyond
  set cols {}
  if {$stack ne {}} {
    lassign $stack scell srd
    set sc [lindex [dict get $srd mimcap2contact] 0]
    set k 0
    foreach r [dict get $rd mimcapcontact] {
      set ux [expr {$ox + [cx $r]}]; set uy [expr {$oy + [cy $r]}]
      if {!$::DRY} {
        box values 0 0 0 0
        getcell $scell h child 0 0 parent [g [expr {$ux + [cx $sc]}]]um [g [expr {$uy - [cy $sc]}]]um
        identify ${::curinst}_s[incr k]
      }
      if {[lsearch $cols $ux] < 0} {lappend cols $ux}
    }
  }
  # bottom plates: the generator ties each column's plate to a metal4 strip
  # (through via3) but not the columns to each other; join the strips' far
  # ends on a metal4 strap 1.5 um (stacked 2.1 um) beyond the array
  set yb [expr {$oy + [lindex $m4 $fi] - $dir * (1.5 + $far)}]
  set xs $cols
  foreach r [dict get $rd metal4] {
    if {abs([lindex $r $fi] - [lindex $m4 $fi]) > 0.001} continue
    set onvia 0
    foreach v [dict get $rd via3] {if {[lindex $v 0] < [lindex $r 2] && [lindex $v 2] > [lindex $r 0]} {set onvia 1}}
    if {!$onvia} continue
    rect m4 [expr {$ox + [lindex $r 0]}] [expr {$oy + [lindex $r $fi] + $dir * 0.01}] [expr {$ox + [lindex $r 2]}] $yb
    lappend xs [expr {$ox + [cx $r]}]
  }
  set xs [lsort -real $xs]
  if {[llength $xs] > 1} {wire m4 [lindex $xs 0] $yb [lindex $xs end] $yb 0.5}
  foreach x $cols {
    set y0 [expr {$oy + $ynear - $dir * 1.0}]
    rect m5 [expr {$x - 0.8}] $y0 [expr {$x + 0.8}] [expr {$yb - $dir * 0.8}]
    sq via4 $x $yb 1.18; sq m4 $x $yb 1.3; sq m5 $x $yb 1.6
  }
  if {[lsearch $local $bot] >= 0} {
    if {!$::DRY} {
      lappend ::lterm($bot) [list [expr {$ox + [lindex $m3 2]}] [expr {$oy + [cy $m3]}] m3 \
        [expr {$oy + [lindex $m3 1]}] [expr {$oy + [lindex $m3 3]}]]
    }
  } else {
    set xb [expr {$ox + [lindex $m3 0] + 1.0}]
    drop $bot $xb [expr {$oy + [lindex $m3 $ni] - $dir * 0.3}] m3 $dir
  }
}

# ---------------------------------------------------------------------------
# Generate the devices
# ---------------------------------------------------------------------------
cellname create ensmill_core
load ensmill_core
foreach {inst gen w l nf d gn s b} $mos {
  set side [expr {[lsearch $bottom_row $inst] >= 0 ? 1 : -1}]
  set p [list w $w l $l nf $nf m 1 guard 1 full_metal 1 topc [expr {$side > 0}] botc [expr {$side < 0}] \
           viagb [expr {$side > 0 ? 100 : 0}] viagt [expr {$side < 0 ? 100 : 0}]]
  set dev($inst) [list mos [makecell [set $gen] $p] $d $gn $s $b $side]
}
foreach {inst w l top bot} $res {
  set side [expr {[lsearch $bottom_row $inst] >= 0 ? 1 : -1}]
  set gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
  set dev($inst) [list res [makecell $gen [list w $w l $l guard 1]] $top $bot $side]
  foreach {side net} [list t $top b $bot] {
    if {![info exists rcount($side,$net)]} {set rcount($side,$net) 0}
    incr rcount($side,$net)
  }
}
foreach {inst w l nx ny top bot st} $mim {
  set p [list w $w l $l nx $nx ny $ny]; set sc {}
  if {$st ne "-"} {
    # 3.5 um more between units for the stacked units' end tabs, and the
    # bottom plates' via3 strips 0.4 um further out, 1.34 um from capm2
    lappend p wide_cap_spacing 3.5 wide_cap_width 0 end_spacing 1.6
    set sc [makecell sky130_fd_pr__cap_mim_m3_2 [list w $w l $l nx 1 ny 1]]
  }
  set side [expr {[lsearch $bottom_row $inst] >= 0 ? 1 : -1}]
  set dev($inst) [list mim [makecell sky130_fd_pr__cap_mim_m3_1 $p] $top $bot $side $sc]
}

# ---------------------------------------------------------------------------
# Placement from the cells' boxes: the bottom row hangs below the channel,
# the top row stands on it, each GAP apart. A top-row device moves right
# until none of its drops crosses a bottom-row drop of another net.
# ---------------------------------------------------------------------------
set NT [llength $tracks]
proc ty {net} {
  global tracks TP
  set i [lsearch $tracks $net]
  if {$i < 0} {error "net $net has no track"}
  expr {$i * $TP}
}
set ybot -1.5
set ytop [expr {($NT - 1) * $TP + 1.5}]

# the element's box, its MIM strap included
proc elembox {inst} {
  global dev
  set rd [lindex $dev($inst) 1 1]; set bb [bbox $rd]
  if {[lindex $dev($inst) 0] eq "mim"} {
    set m4 [bbox [dict create m [dict get $rd metal4]]]
    if {[lindex $dev($inst) 4] < 0} {
      lset bb 1 [expr {min([lindex $bb 1], [lindex $m4 1] - 2.1)}]
    } else {
      lset bb 3 [expr {max([lindex $bb 3], [lindex $m4 3] + 2.1)}]
    }
    # a stacked unit's end tab reaches 3.1 um left of the array
    if {[lindex $dev($inst) 5] ne {}} {lset bb 0 [expr {[lindex $bb 0] - 3.5}]}
  }
  return $bb
}
proc wire_elem {inst ox oy} {
  global dev curinst
  set curinst $inst
  lassign $dev($inst) kind cell a1 a2 a3 a4 a5
  set rd [lindex $cell 1]
  switch $kind {
    mos {mos_wire $ox $oy $rd $a1 $a2 $a3 $a4 $a5 [expr {$a5 > 0 ? "vss" : "vdd"}]}
    res {res_wire $ox $oy $rd $a1 $a2 $a3}
    mim {mim_wire $ox $oy $rd $a1 $a2 $a3 $a4}
  }
}
proc place {inst ox oy} {
  global dev pos
  box values 0 0 0 0
  getcell [lindex $dev($inst) 1 0] child 0 0 parent [g $ox]um [g $oy]um
  identify $inst
  set pos($inst) [list $ox $oy]
  wire_elem $inst $ox $oy
}
proc conflicts {new old} {
  global DSEP
  foreach n $new {
    lassign $n net x y layer dir
    foreach o $old {
      lassign $o onet ox oy olayer odir
      # (a drop of the same net lands on the same track: clear of it too,
      # or their via2 pads leave a notch under the spacing rules)
      if {$odir == $dir} continue
      # an upward drop reaches its track from below, a downward from above
      if {abs($x - $ox) < $DSEP && [ty $net] <= [ty $onet]} {return 1}
    }
  }
  return 0
}

# resistor terminals met twice on a side: a metal1 strap between them, and
# the net's drop (if it has a track) from the strap's middle; a row's
# straps are drawn once the row is placed, the bottom row's before the top
# row is placed so that its drops are among those the top row must clear
proc res_straps {row} {
  global rterm tracks
  foreach key [array names rterm] {
    if {[llength $rterm($key)] < 2} continue
    lassign [split $key ,] side net dir
    if {$dir != $row} continue
    set pts [lsort -real -index 0 $rterm($key)]
    lassign [lindex $pts 0] x1; lassign [lindex $pts end] x2
    # segments of unequal length: the strap at the end farthest from the
    # channel, a leg from each terminal out to it, off its own segment
    set ys [lsort -real [lmap p $pts {lindex $p 1}]]
    set y1 [expr {$row > 0 ? [lindex $ys 0] : [lindex $ys end]}]
    foreach p $pts {lassign $p xp yp; wire m1 $xp $yp $xp $y1 0.5}
    wire m1 $x1 $y1 $x2 $y1 0.5
    if {[lsearch $tracks $net] >= 0} {drop $net [expr {($x1 + $x2) / 2.0}] $y1 m1 $dir}
  }
}

set x 0.0
foreach inst $bottom_row {
  set bb [elembox $inst]
  set ox [expr {$x - [lindex $bb 0]}]
  place $inst $ox [expr {$ybot - [lindex $bb 3]}]
  set x [expr {$ox + [lindex $bb 2] + $GAP}]
}
res_straps 1
set x 0.0
foreach inst $top_row {
  set bb [elembox $inst]
  set oy [expr {$ytop - [lindex $bb 1]}]
  for {set try 0} {$try < 400} {incr try} {
    set ox [expr {$x - [lindex $bb 0]}]
    set keep $drops; set DRY 1; wire_elem $inst $ox $oy; set DRY 0
    set new [lrange $drops [llength $keep] end]; set drops $keep
    if {![conflicts $new $drops]} break
    set x [expr {$x + 0.5}]
  }
  if {$try == 400} {error "no place for $inst"}
  place $inst $ox $oy
  set x [expr {$ox + [lindex $bb 2] + ([lsearch $close $inst] >= 0 ? $CGAP : $GAP)}]
}
res_straps -1

# ---------------------------------------------------------------------------
# Local nets: the bare load's a and nb join neighbours in the bottom row's
# end (XRB, XCB, XSWa, XSWb), off the channel.
#   a:  from the resistor's far end up on metal4 over the resistor to the
#       line of the array's top-plate strap, and along it to the strap's
#       left end
#   nb: a metal3 strip at the switch's drains' height from the array's
#       bottom plate (its metal3 edge) to the last drain, a via2 on each
# ---------------------------------------------------------------------------
foreach net $local {
  if {![info exists lterm($net)] || [llength $lterm($net)] < 2} {error "local net $net: fewer than 2 terminals"}
}
if {[llength $lterm(a)] != 2} {error "local net a: [llength $lterm(a)] terminals, not 2"}
set pa [lsort -real -index 0 $lterm(a)]
lassign [lindex $pa 0] xr yr lr; lassign [lindex $pa 1] xs ys ls
if {$lr ne "m1" || $ls ne "m4"} {error "local net a: terminals on $lr and $ls"}
via1 $xr $yr; via2 $xr $yr; via3 $xr $yr
wire m4 $xr $yr $xr $ys 0.5
wire m4 $xr $ys $xs $ys 0.5
set pn [lsort -real -index 0 $lterm(nb)]
lassign [lindex $pn 0] xe ye le ye1 ye2
lassign [lindex $pn 1] xd yd
if {$le ne "m3"} {error "local net nb: the plate's terminal on $le"}
if {$yd - 0.2 < $ye1 || $yd + 0.2 > $ye2} {error "local net nb: the drain's height is off the plate's edge"}
foreach p [lrange $pn 1 end] {
  lassign $p xd y ld
  if {$ld ne "m2" || abs($y - $yd) > 0.001} {error "local net nb: a drain on $ld at y $y"}
  via2 $xd $yd
}
rect m3 $xe [expr {$yd - 0.2}] $xd [expr {$yd + 0.2}]

# ---------------------------------------------------------------------------
# Supplies: metal1 rails along the rows' outer edges, joined to their
# tracks by one drop each at the left end. A rail runs to its row's last
# MOS, past every resistor placed among them (the mirror's), clear of
# those resistors' far ends.
# ---------------------------------------------------------------------------
set xl -3.0
set ylo 1e9; set yhi -1e9; set xhi_b $xl; set xhi_t $xl
foreach kind {mos res} {
  foreach inst [array names pos] {
    if {[lindex $dev($inst) 0] ne $kind} continue
    lassign $pos($inst) ox oy; set bb [elembox $inst]
    set side [lindex $dev($inst) [expr {$kind eq "mos" ? 6 : 4}]]
    if {$kind eq "res" && $ox + [lindex $bb 0] > ($side > 0 ? $xhi_b : $xhi_t)} continue
    if {$side > 0} {
      set ylo [expr {min($ylo, $oy + [lindex $bb 1])}]; set xhi_b [expr {max($xhi_b, $ox + [lindex $bb 2])}]
    } else {
      set yhi [expr {max($yhi, $oy + [lindex $bb 3])}]; set xhi_t [expr {max($xhi_t, $ox + [lindex $bb 2])}]
    }
  }
}
set yvss [expr {$ylo - 1.0}]; set yvdd [expr {$yhi + 1.0}]
rect m1 [expr {$xl - 0.5}] [expr {$yvss - 0.5}] $xhi_b [expr {$yvss + 0.5}]
rect m1 [expr {$xl - 0.5}] [expr {$yvdd - 0.5}] $xhi_t [expr {$yvdd + 0.5}]
foreach s $stubs {
  lassign $s x1 x2 y dir
  rect m1 $x1 $y $x2 [expr {$dir > 0 ? $yvss : $yvdd}]
}
drop vss $xl $yvss m1 1
drop vdd $xl $yvdd m1 -1

# ---------------------------------------------------------------------------
# Drops and tracks
# ---------------------------------------------------------------------------
# A net in `joined` reaches its track by one drop a row: its other drops on
# that row end on a metal2 strap at the row's edge, clear of the tracks
# (fewer metal3 drops across the channel on the inner loop's nodes).
set joined {v2 vx}
set f [open $OUT/drops.txt w]
foreach dp $drops {
  lassign $dp net x y layer dir
  puts $f $dp
  set yt [ty $net]
  if {[lsearch $joined $net] >= 0} {
    lappend jx($net,$dir) $x
    if {[llength $jx($net,$dir)] > 1} {set yt [expr {$dir > 0 ? $ybot + 0.75 : $ytop - 0.75}]}
  }
  switch $layer {
    m1 {via1 $x $y; via2 $x $y; wire m3 $x $y $x $yt $DW; via2 $x $yt}
    m2 {via2 $x $y; wire m3 $x $y $x $yt $DW; via2 $x $yt}
    m3 {wire m3 $x $y $x $yt $DW; via2 $x $yt}
    m4 {wire m4 $x $y $x $yt 0.5; via3 $x $yt; via2 $x $yt}
  }
  if {$yt == [ty $net]} {lappend tx($net) $x}
}
close $f
foreach key [array names jx] {
  lassign [split $key ,] net dir
  set xs [lsort -real $jx($key)]
  if {[llength $xs] < 2} continue
  set yj [expr {$dir > 0 ? $ybot + 0.75 : $ytop - 0.75}]
  wire m2 [lindex $xs 0] $yj [lindex $xs end] $yj 0.3
  via2 [lindex $jx($key) 0] $yj
}
foreach net $tracks {
  if {![info exists tx($net)]} {error "track $net has no drop"}
  set xs [lsort -real $tx($net)]
  wire m2 [lindex $xs 0] [ty $net] [lindex $xs end] [ty $net] $TW
  set txmin($net) [lindex $xs 0]
}

# ---------------------------------------------------------------------------
# Labels: every port and probed net on its metal2 track, in the top cell
# ---------------------------------------------------------------------------
set i 0
foreach net [concat $ports $probes] {
  set x $txmin($net); set y [ty $net]
  box values [g [expr {$x - 0.2}]]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$y + 0.2}]]um
  label $net c metal2
  if {[lsearch $ports $net] >= 0} {port make [incr i]}
}

select top cell
cellname filepath ensmill_core [file normalize $OUT]
save
gds write $OUT/ensmill_core.gds
puts "ensmill_core: [llength $drops] drops, [array size pos] devices, box [box values]"
quit -noprompt
