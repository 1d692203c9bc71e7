# core.tcl: draws the cell `core` of correctedphaser in Magic (IHP SG13G2) and writes its GDS.
units microns
snap internal
# run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# which writes build/layout/core.gds
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out/probe
cd $out

# Layers: devices and their contacts M1; vertical stubs M2; horizontal tracks and lines M3;
# vertical buses M4. Every via is 0.2 um square with its metals 0.26 um wide or more.
set TW 0.26   ;# width of a stub (M2) or track (M3, M4)
set TP 0.5    ;# track pitch
set OV 0.15   ;# a stub runs this far past the via at its end (directional enclosure 0.045 and more)

# ---- primitives ------------------------------------------------------------------------------
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
  paint $layer
}
# via between metal n and n+1 at (x, y): 0.2 um cut; each metal 0.26 x 0.5, long along its
# direction (v or h), so that it encloses the cut by 0.03 across and 0.15 along
proc pad {layer x y dir} {
  if {$dir eq "v"} { rect $layer [expr {$x-0.13}] [expr {$y-0.25}] [expr {$x+0.13}] [expr {$y+0.25}]
  } else {           rect $layer [expr {$x-0.25}] [expr {$y-0.13}] [expr {$x+0.25}] [expr {$y+0.13}] }
}
set cuts {}   ;# vias of the cell being drawn: a second cut on the same track within 0.41 um is left out
proc via {n x y {dlo v} {dhi v}} {
  global cuts
  foreach c $cuts {
    lassign $c cn cx cy
    if {$cn == $n && abs($cy - $y) < 0.01 && abs($cx - $x) < 0.41} return
  }
  lappend cuts [list $n $x $y]
  pad metal$n $x $y $dlo
  pad metal[expr {$n + 1}] $x $y $dhi
  rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# via arrays: vstack paints metals lo..hi over the box and a via array between each pair (Magic
# cuts 0.19 um squares at 0.41 um pitch, 0.06 um in from the metal); tv1 (TopVia1, 0.42 um cuts) and
# tv2 (TopVia2, 0.9 um cuts) draw the cut area only, their metals drawn by the caller around them
# (TopMetal1 0.32 um beyond a tv1 box, both metals over a tv2 box)
proc vstack {x1 y1 x2 y2 lo hi} {
  for {set n $lo} {$n < $hi} {incr n} {
    rect metal$n $x1 $y1 $x2 $y2
    rect metal[expr {$n + 1}] $x1 $y1 $x2 $y2
    rect via$n [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
  }
}
proc tv1 {x1 y1 x2 y2} { rect via5 $x1 $y1 $x2 $y2 }
proc tv2 {x1 y1 x2 y2} { rect via6 $x1 $y1 $x2 $y2 }
# vertical wire on `layer` at x from y1 to y2, horizontal wire at y from x1 to x2
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc hwire {layer y x1 x2 {w 0.26}} { rect $layer [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
proc lab {name layer x y} {
  box values [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}
# a net's name in the top cell, not a port: the extraction keeps it whatever LVS finds, so that a
# bench can probe the net under a planted layout fault too
proc netlab {name layer x y} {
  box values [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
  label $name FreeSans 0.2 0 0 0 c $layer
}

# ---- devices: one generated cell for each size, its terminals read from the generator's labels
# (the kit's generators sg13g2::*_draw); the wiring is drawn here
set bb [dict create]    ;# cell -> bounding box
set term [dict create]  ;# cell -> {label {x y} ...}
proc mkdev {name gen pars} {
  global bb term
  foreach pass {probe real} {
    set cell [expr {$pass eq "probe" ? "probe/$name" : $name}]
    load $cell -silent
    box values 0 0 0 0
    set p [sg13g2::${gen}_defaults]
    foreach {k v} $pars { dict set p $k $v }
    dict set p doports [expr {$pass eq "probe"}]
    sg13g2::${gen}_draw $p
    select top cell
    dict set bb $name [box values]
    if {$pass eq "probe"} {
      save probe/$name
      set f [open probe/$name.mag]; set txt [read $f]; close $f
      set t [dict create]
      set u 0.01
      if {[regexp -line {^magscale (\d+) (\d+)$} $txt - ma mb]} { set u [expr {0.01 * $ma / $mb}] }
      foreach {- x1 y1 x2 y2 nm} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $txt] {
        dict lappend t $nm [list [expr {($x1+$x2)*$u/2}] [expr {($y1+$y2)*$u/2}]]
      }
      dict set term $name $t
    }
  }
}
# place a device or cell with its origin at (x, y); orientation as Magic's: 0 90 180 270 clockwise,
# v upside down
proc place {cell inst x y {orient 0}} {
  global bb
  lassign [dict get $bb $cell] llx lly urx ury
  switch $orient {
    0   { set ox $llx; set oy $lly }
    90  { set ox $lly; set oy [expr {-$urx}] }
    180 { set ox [expr {-$urx}]; set oy [expr {-$ury}] }
    270 { set ox [expr {-$ury}]; set oy $llx }
    v   { set ox $llx; set oy [expr {-$ury}] }
  }
  box values [r5 [expr {$x + $ox}]]um [r5 [expr {$y + $oy}]]um [r5 [expr {$x + $ox}]]um [r5 [expr {$y + $oy}]]um
  if {$orient eq "0"} { getcell $cell } else { getcell $cell $orient }
  identify $inst
}
# a terminal's position in the parent: device placed at (x, y), unrotated
proc tpos {cell nm x y} {
  global term
  lassign [lindex [dict get $term $cell $nm] 0] tx ty
  return [list [expr {$x + $tx}] [expr {$y + $ty}]]
}
proc cellbox {cell} {
  global bb
  load $cell
  select top cell
  dict set bb $cell [box values]
}

# ---- stub bookkeeping: every M2 stub of a cell is checked against the others -----------------
set stubs {}
proc stub {net x y1 y2} {
  global stubs
  vwire metal2 $x $y1 $y2
  lappend stubs [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
proc checkstubs {cell} {
  global stubs TW
  set n [llength $stubs]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] na xa a1 a2
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
      lassign [lindex $stubs $j] nb xb b1 b2
      set near [expr {abs($xa-$xb) < $TW + 0.21 && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21}]
      if {$near && $na eq $nb && $a1 < $b2 - 0.3 && $b1 < $a2 - 0.3} {
        # the same net close by: bridge the two over their common height
        rect metal2 [expr {min($xa,$xb) - $TW/2}] [expr {max($a1,$b1)}] [expr {max($xa,$xb) + $TW/2}] [expr {min($a2,$b2)}]
        continue
      }
      if {$near} {
        error "$cell: M2 stubs of $na at $xa ($a1..$a2) and $nb at $xb ($b1..$b2) too close"
      }
    }
  }
  set stubs {}
  set ::cuts {}
}

# ---- vga_unit ----------------------------------------------------------------------------------
# One 50 uA unit (xschem/vga_unit.sch), 12.5 x 12.5 um (15.5 um wide when every cascode had its own
# diffusion), drawn once. Bottom to top:
#   ptap rail (vss, M1) | row A: tail MT and steering switches MW, MWD, gates down |
#   channel: M3 tracks | row B: pairs MP MN MDP MDN and four strips of two cascodes, gates up.
# Source and drain stubs (M2) run from row A up and from row B down to their track; gate stubs run
# out of the cell, down (ibn, mag, magb) or up (inp, inn, qs, qx), to the array's lines. The tracks
# vdd and vss run the full width and join across a row; t, s, ds, dp, dn, ddp and ddn are this
# unit's own (design review V2). Each strip's shared drain on outp or outn has one via stack (M1 to
# M4) at the gate-side end of its contact, 0.95 um into the 1.5 um strip, as near the gate band as
# the gates' own pads allow; the array draws the M4 jog from there to the summing rails (M5) that a
# mirrored row pair shares over its gate band. The dummy unit has the same devices, every terminal
# on vss.
set UW 12.5
set WSW 2.5     ;# steering switch finger (MW, MWD 5/0.13 um in two fingers): the widest in row A
set WCAS 1.75   ;# cascode strip (MCa..MCDd 1.75/0.13 um each, two to a strip)
set YA [expr {1.5 + $WSW}]        ;# top of row A's source/drain contacts
set YT [expr {$YA + 0.5}]         ;# the lowest track (vss)
set YB [expr {$YT + 6.0}]         ;# bottom of row B's contacts, above the twelve tracks
set UH [expr {$YB + $WCAS + 1.0}] ;# the unit's height (13.25 um)
# dp and ddp share a track height (their segments lie in the signal and the dummy half), and so do dn
# and ddn (dn 1 um above dp): the signal and the dummy pair's drains get the same stubs, so a parked unit loads the
# filter like an active one (design review V1)
set trk {vss t - s ds - {dp ddp} - {dn ddn} - - vdd}
set trkswap 0
set YO [expr {$YB + $WCAS - 0.55}]   ;# the cascode drains' via stacks (M1 pad 0.37 um below the gate's pad)
proc ty {net} {
  global trk
  # the mirrored variant (vga_unit_r) has dp and dn on each other's height, so that over a VGA both
  # carry the same stubs
  if {$::trkswap && $net in {dp ddp dn ddn}} { set net [dict get {dp dn ddp ddn dn dp ddn ddp} $net] }
  set i 0
  foreach t $trk { if {$net in $t} { return [expr {$::YT + 0.5 * $i}] }; incr i }
  error "no track $net"
}

mkdev nm_tail sg13_lv_nmos {w 2 l 0.5 nf 8 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
mkdev nm_sw   sg13_lv_nmos [list w $WSW l 0.13 nf 2 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
mkdev nm_pair sg13_lv_nmos {w 1.2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
# two cascodes on one diffusion strip with their drain shared (outer contact | gate | shared drain |
# gate | outer contact); two gates, not joined, so that LVS sees two devices of 1.5/0.13 um each
mkdev nm_cas2 sg13_lv_nmos [list w $WCAS l 0.13 nf 2 conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# a device's contacts: list of x (left to right) and the y of their centre; its gates' pads
proc contacts {cell x0 y0 nf l} {
  global term
  set t [dict get $term $cell]
  set first [expr {$nf == 1 ? "D" : "D0"}]
  lassign [lindex [dict get $t $first] 0] cx cy
  set xs {}
  for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + $cx + $i * ($l + 0.38)}] }
  return [list $xs [expr {$y0 + $cy}]]
}
proc gatey {cell y0} {
  global term
  set g [expr {[dict exists $term $cell G] ? "G" : "G0"}]
  return [expr {$y0 + [lindex [dict get $term $cell $g] 0 1]}]
}
# row A device (gates down): strips' tops at YA; nets of its contacts left to right
proc rowA {cell inst xc w nf l nets gnet dummy} {
  global YA UH
  global term
  set cy [lindex [dict get $term $cell [expr {$nf == 1 ? "D" : "D0"}]] 0 1]
  set y0 [expr {$YA - $cy - ($w / 2.0 - 0.07)}]
  place $cell $inst $xc $y0
  lassign [contacts $cell $xc $y0 $nf $l] xs yc
  set yv [expr {$YA - 0.15}]
  foreach x $xs n $nets {
    set n [expr {$dummy ? "vss" : $n}]
    via 1 $x $yv
    stub $n $x [expr {$yv - 0.25}] [expr {[ty $n] + 0.25}]
    via 2 $x [ty $n] v h
  }
  set yg [gatey $cell $y0]
  if {$dummy} {
    vwire metal1 $xc 0.5 [expr {$yg + 0.08}]
  } else {
    rect metal1 [expr {$xc - 0.13}] [expr {$yg - 0.45}] [expr {$xc + 0.13}] [expr {$yg + 0.08}]
    via 1 $xc [expr {$yg - 0.2}]
    stub $gnet $xc 0 [expr {$yg - 0.2}]
    lappend ::ugates [list $gnet $xc down]
  }
}
# row B device (gates up): strips' bottoms at YB; nf 1 (a signal or dummy pair device) or nf 2 (two
# cascodes sharing their middle contact); gnets: one gate net per finger, left to right
proc rowB {cell inst xc w nf l nets gnets dummy} {
  global YB UH
  global term
  set cy [lindex [dict get $term $cell [expr {$nf == 1 ? "D" : "D0"}]] 0 1]
  set y0 [expr {$YB - $cy + ($w / 2.0 - 0.07)}]
  place $cell $inst $xc $y0
  lassign [contacts $cell $xc $y0 $nf $l] xs yc
  set yv [expr {$YB + 0.15}]
  foreach x $xs n $nets {
    # the dummy's row B lands on a second vss track, where the unit has ddn
    set yt [expr {$dummy ? [ty ddn] : ($n in {outp outn} ? 0 : [ty $n])}]
    set n [expr {$dummy ? "vss" : $n}]
    if {$n in {outp outn}} {
      # via stack on the shared drain, up to an M4 pad; the array jogs on to the rail
      set yo $::YO
      via 1 $x $yo
      stub $n $x [expr {$yo - 0.3}] [expr {$yo + 0.3}]
      via 2 $x $yo v h; via 3 $x $yo h v
      hwire metal3 $yo [expr {$x - 0.3}] [expr {$x + 0.3}]   ;# M2 and M3 pads of 0.156 um2 (M2.d, M3.d)
      lappend ::uouts [list $n $x $yo]
    } else {
      via 1 $x $yv
      stub $n $x [expr {$yt - 0.25}] [expr {$yv + 0.25}]
      via 2 $x $yt v h
    }
  }
  set yg [gatey $cell $y0]
  set i 0
  foreach g $gnets {
    # gate i lies between contacts i and i+1
    set gx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
    incr i
    if {$dummy} {
      rect metal1 [expr {$gx - 0.13}] [expr {$yg - 0.08}] [expr {$gx + 0.13}] [expr {$UH - 0.2}]
    } else {
      rect metal1 [expr {$gx - 0.13}] [expr {$yg - 0.08}] [expr {$gx + 0.13}] [expr {$yg + 0.45}]
      via 1 $gx [expr {$yg + 0.2}]
      stub $g $gx [expr {$yg + 0.2}] $UH
      lappend ::ugates [list $g $gx up]
    }
  }
}
# ptap rail along the bottom, full width
proc ptaprail {w} {
  rect psd 0 0.15 $w 0.55
  rect metal1 0 0.14 $w 0.56
  for {set x 0.5} {$x < $w - 0.3} {set x [expr {$x + 1.0}]} { rect psc [expr {$x-0.08}] 0.27 [expr {$x+0.08}] 0.43 }
}
proc draw_unit {name dummy {rv 0}} {
  global UW UH trk
  set ::trkswap $rv
  load $name -silent
  box values 0 0 0 0
  ptaprail $UW
  # row A: MW (mag), MT (ibn), MWD (magb); MT's outer contacts on vss, MW's and MWD's middle on t
  rowA nm_sw   MW  1.6   $::WSW 2 0.13 {s t s} mag $dummy
  rowA nm_tail MT  6.57  2   8 0.5  {vss t vss t vss t vss t vss} ibn $dummy
  rowA nm_sw   MWD 11.5  $::WSW 2 0.13 {ds t ds} magb $dummy
  # row B, left to right: signal half then dummy half. Each pair of cascodes that shares a drain net
  # is one strip with that drain in the middle (MCa/MCd on outp, MCb/MCc on outn; the dummy cascodes
  # MCDa/MCDd and MCDb/MCDc on vdd, paired as the signal ones, so that ddp and ddn reach both dummy
  # strips as dp and dn reach both signal strips: with MCDa/MCDc paired, ddp was 1 fF below dp and the
  # filter's quadrature moved with the state): one drain contact a net instead of two. The signal half is strip, MP, MN,
  # strip; variant rv 0 (vga_unit) has the outp strip at the left, rv 1 (vga_unit_r) is its mirror
  # image about the pair with outp and outn swapped, and the array alternates them pair by pair, so
  # that each input line's stubs couple to outp as much as to outn over a VGA, and ioutp and ioutn
  # see the same neighbours. The dummy half repeats the signal half's spacing (design review V1), 0.7 um
  # further on, clear of the signal half's dp contact (dp and ddp on one track height). dp and dn
  # both reach both strips, so their segments overlap: their tracks are 1 um apart (at 0.5 um they
  # coupled by 1.7 fF, doubled dp's capacitance and cost 1.3 to 1.8 deg of core quadrature).
  set sig [expr {$rv ? {
    MCcb nm_cas2 2 {dp outn dn}  {qx qs}  0.9
    MP   nm_pair 1 {dp s}        inp      2.3
    MN   nm_pair 1 {s dn}        inn      3.55
    MCda nm_cas2 2 {dn outp dp}  {qx qs}  4.95
  } : {
    MCad nm_cas2 2 {dp outp dn}  {qs qx}  0.9
    MP   nm_pair 1 {dp s}        inp      2.3
    MN   nm_pair 1 {s dn}        inn      3.55
    MCbc nm_cas2 2 {dn outn dp}  {qs qx}  4.95
  }}]
  set dum {
    MCDad nm_cas2 2 {ddp vdd ddn} {qs qx}  7.25
    MDP   nm_pair 1 {ddp ds}      inp      8.65
    MDN   nm_pair 1 {ds ddn}      inn      9.9
    MCDbc nm_cas2 2 {ddn vdd ddp} {qs qx}  11.3
  }
  foreach {inst cell nf nets g x} [concat $sig $dum] {
    set w [expr {$cell eq "nm_cas2" ? $::WCAS : 1.2}]
    rowB $cell $inst $x $w $nf 0.13 $nets $g $dummy
  }
  # vss stub from the ptap rail to the vss track
  via 1 0.3 0.35
  stub vss 0.3 0.1 [expr {[ty vss] + 0.25}]
  via 2 0.3 [ty vss] v h
  if {$dummy} {
    # row B's gates: one M1 bar on vss, down to the vss track
    rect metal1 0.17 [expr {$UH - 0.46}] [expr {$UW - 0.4}] [expr {$UH - 0.2}]
    via 1 0.3 [expr {$UH - 0.33}] h v
    vwire metal2 0.3 [ty vss] [expr {$UH - 0.25}]
    via 2 0.3 [ty ddn] v h
    hwire metal3 [ty ddn] 0.17 [expr {$UW - 0.4}]
  }
  # tracks: full width for the rails, own segments for the unit's nodes
  global stubs
  foreach net [concat {*}$trk] {
    if {$net eq "-"} continue
    if {$net eq "vss" || ($net eq "vdd" && !$dummy)} {
      hwire metal3 [ty $net] 0 $UW
      continue
    }
    set xs {}
    foreach s $stubs { if {!$dummy && [lindex $s 0] eq $net} { lappend xs [lindex $s 1] } }
    if {[llength $xs]} {
      hwire metal3 [ty $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
      dict set ::segx $name,$net [tcl::mathfunc::min {*}$xs]
    }
  }
  checkstubs $name
  cellbox $name
}
set segx [dict create]   ;# unit,net -> x of the net's first stub on its track (headroom labels)
set ugates {}   ;# the unit's gate stubs: net, x, side (down or up)
set uouts {}    ;# the unit's summing-node stacks: net, x, y of the M4 pad
draw_unit vga_unit 0
set keep [list $ugates $uouts]
set ugates {}; set uouts {}
draw_unit vga_unit_r 0 1
set uouts_r $uouts; set ugates_r $ugates
lassign $keep ugates uouts
draw_unit vga_dummy 1
# the signal lines run to the last column's furthest signal gate stub
set sigx 0
foreach s [concat $ugates $ugates_r] { lassign $s net sx; if {$net in {inp inn}} { set sigx [expr {max($sigx, $sx)}] } }

# ---- vga_array: both VGAs as one common-centroid array of vga_unit ------------------------------
# 8 rows x 16 columns of units in a ring of dummy units. The rows go in mirrored pairs, the lower
# row upright and the upper one upside down, so that both rows' gate sides face one band of four
# M3 lines that they share (inp line, qs, qx, inn line; the two signal lines outermost),
# and each row's control side faces its own 13 lines (ibn, mag<k>, magb<k>; 0.5 um pitch). Pairs by
# VGA from the bottom: I Q Q I, so that no I line runs beside a Q line in the array, each VGA has
# two bands of 32 cells, and both VGAs' rows are centred on the array's centre. A gate pin's M2
# stub crosses the band to its line, and a column's upper and lower units meet on it.
# Every bit k >= 1 of a VGA is 2^(k-1) pairs of units point-symmetric about the array's centre,
# (r, c) <-> (7 - r, 15 - c), which keeps each VGA in its own rows; bit 0 is the VGA's cell nearest
# the centre, its partner a dummy. Pairs are taken from the centre outwards and each goes to the bit
# furthest behind its share, so that every bit spreads over its VGA's rows.
# Summing rails: one M5 pair over each gate band, shared by the band's two rows, 5 um apart at the
# band's edges, 0.25 um out from the units and 0.5 um outside the signal lines (1.5 um apart over the
# gaps beside qs and qx, the rails coupled ioutp to ioutn by 55 fF; 3 um apart, by 34 fF; 5 um apart,
# by 27 fF), to M4 buses at the right; outp lies by the inp line in pairs 0 and 2 and by the inn line
# in pairs 1 and 3 (raily). Each shared drain's stack jogs on M4 from its pad across the band's edge
# to its rail, one jog a net a unit; a column's two jogs of one net meet on the rail, and the short
# (1.8 um) and long (6.8 um) ones fall to both nets alike. qs and qx stay in the band: drawn as row lines inside the units instead, they
# left the summing node as it is and raised the core's quadrature error from 0.34-0.48 to 0.37-0.53 deg.
set NR 8
set NC 16
set rowvga {i i q q q q i i}
set SB 5.5                              ;# gate band, unit edge to unit edge
set SA 15.0                             ;# control bands of two rows, unit edge to unit edge
set PP [expr {2 * $UH + $SB + $SA}]     ;# pitch of the row pairs
set YC 20.0                             ;# row 0's control edge
# rowy: y of a row's unit origin (upright: its bottom, upside down: its top); row -1 and row 8 are
# the dummy rows, mirror images of each other
proc flip {r} { return [expr {$r == -1 ? 1 : ($r == 8 ? -1 : ($r % 2 ? -1 : 1))}] }
proc rowy {r} {
  global YC PP UH SB
  if {$r < 0} { return [expr {$YC - 7.5 - $UH}] }
  if {$r > 7} { return [expr {[rowy 7] + 7.5 + $UH}] }
  return [expr {$YC + $PP * ($r / 2) + ($r % 2) * (2 * $UH + $SB)}]
}
proc colx {c} { global UW; return [expr {($c + 1) * $UW}] }
# gate band, from the lower row's edge: the inp line, qs, qx, the inn line (the signal lines 4 um
# apart); both rows' stubs reach every line
set blines {inp qs qx inn}
set bandd {0.75 2.5 3.0 4.75}
set raild {outp 0.25 outn 5.25}   ;# the summing rails, from the lower row's edge
# the rails' order alternates pair by pair (outp nearer the inp line in pairs 0 and 2, outn in pairs 1
# and 3), so that over each VGA's two pairs every signal line couples to ioutp as much as to ioutn
proc raily {p net} {
  global UH raild
  if {$p % 2} { set net [expr {$net eq "outp" ? "outn" : "outp"}] }
  return [expr {[rowy [expr {2 * $p}]] + $UH + [dict get $raild $net]}]
}
set alines {ibn}
foreach k {0 1 2 3 4 5} { lappend alines mag$k magb$k }
proc bandy {p k} { global UH bandd; return [expr {[rowy [expr {2 * $p}]] + $UH + [lindex $bandd $k]}] }
# the band line of a unit pin in row r
proc bandk {r net} { global blines; return [lsearch $blines $net] }
proc ctly {r j} { return [expr {[rowy $r] - [flip $r] * (0.75 + 0.5 * $j)}] }
# the array's net of a unit pin of VGA g
proc lnet {g net} {
  switch $net {
    inp { return [expr {$g eq "i" ? "ip" : "qp"}] }
    inn { return [expr {$g eq "i" ? "in" : "qn"}] }
    default { return ${net}_$g }
  }
}

# the placement: cell (r,c) -> {vga bit} or {dummy}
proc placement {} {
  set cells [dict create]
  foreach g {i q} rows {{0 1} {2 3}} {
    set pairs {}
    foreach r $rows {
      for {set c 0} {$c < 16} {incr c} {
        lappend pairs [list [expr {($r - 3.5)**2 + ($c - 7.5)**2}] [expr {atan2($r - 3.5, $c - 7.5)}] $r $c]
      }
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]
    lassign [lindex $pairs 0] - - r c
    dict set cells $r,$c [list $g 0]
    dict set cells [expr {7-$r}],[expr {15-$c}] {dummy}
    set done {0 0 0 0 0 0}
    set n 0
    foreach p [lrange $pairs 1 end] {
      incr n
      set best -1; set bestd -1e9
      foreach k {1 2 3 4 5} {
        set d [expr {$n * (2**($k-1)) / 31.0 - [lindex $done $k]}]
        if {$d > $bestd + 1e-9} { set bestd $d; set best $k }
      }
      lset done $best [expr {[lindex $done $best] + 1}]
      lassign $p - - r c
      dict set cells $r,$c [list $g $best]
      dict set cells [expr {7-$r}],[expr {15-$c}] [list $g $best]
    }
  }
  return $cells
}

# ---- the gate bands' feed: a TopMetal2 spine over each signal line ------------------------------
# Over each pair's gate band the lower (inp) line's net and the upper (inn) line's net each get a
# TopMetal2 spine (2.1 um, just covering its taps' TopVia2, outside the band and so clear of the summing
# rails; 5.75 um spines half over the band doubled each output's wiring capacitance and coupled each
# output to a summing node by 16 fF (Design failures, "Wide spines over the gate bands")) from the
# gate buses at the array's left (x = SPX) to the last column; in every column, 10.9 um into the
# unit (its dummy half, clear of the summing jogs on M4 and of the lines' gate vias), a tap joins
# the spine to the M3 line: TopVia2, a TopMetal1 pad, TopVia1, M5 and M4 pads between the summing
# rails (0.22 um clear), three-cut Via4 and Via3. The line then carries a gate's current at most
# half a column (6 um) from a tap.
set SPX -35.0
set TAPX 10.9
proc spiney {p k} {
  # the spine of line k (0: inp, 3: inn) of pair p: its bottom and top
  global UH
  set yb [expr {[rowy [expr {2 * $p}]] + $UH}]
  return [expr {$k == 0 ? [list [expr {$yb - 2.0}] [expr {$yb + 0.1}]] : [list [expr {$yb + 5.4}] [expr {$yb + 7.5}]]}]
}
proc rfspines {} {
  global NC UH SPX TAPX
  set xr [expr {[colx $NC] + 0.0}]
  foreach p {0 1 2 3} {
    set yb [expr {[rowy [expr {2 * $p}]] + $UH}]
    foreach k {0 3} {
      set d [expr {$k == 0 ? 1 : -1}]
      set yl [bandy $p $k]
      lassign [spiney $p $k] s1 s2
      rect metal7 $SPX $s1 $xr $s2
      for {set c 0} {$c < $NC} {incr c} {
        set x0 [expr {[colx $c] + $TAPX}]
        rect via3 [expr {$x0 - 0.515}] [expr {$yl - 0.1}] [expr {$x0 + 0.515}] [expr {$yl + 0.1}]
        rect metal4 [expr {$x0 - 0.61}] [expr {$yl - 0.15}] [expr {$x0 + 0.61}] [expr {$yl + 0.15}]
        rect via4 [expr {$x0 - 0.515}] [expr {$yl - 0.1}] [expr {$x0 + 0.515}] [expr {$yl + 0.1}]
        set ya [expr {$yl - $d * 0.13}]; set yv [expr {$yl + $d * 0.86}]
        rect metal5 [expr {$x0 - 0.61}] [expr {min($ya,$yv)}] [expr {$x0 + 0.61}] [expr {max($ya,$yv)}]
        set yw [expr {$yl + $d * 0.24}]
        tv1 [expr {$x0 - 0.31}] [expr {min($yw,$yv)}] [expr {$x0 + 0.31}] [expr {max($yw,$yv)}]
        # TopMetal1 pad: 0.32 um round the TopVia1 box, and the TopVia2 box beside it towards the row
        set ta [expr {$yb + 2.75 - $d * 0.82}]; set tb [expr {$yb + 2.75 - $d * 4.65}]
        rect metal6 [expr {$x0 - 1.0}] [expr {min($ta,$tb)}] [expr {$x0 + 1.0}] [expr {max($ta,$tb)}]
        set va [expr {$tb + $d * 0.05}]; set vb [expr {$tb + $d * 1.95}]
        tv2 [expr {$x0 - 0.95}] [expr {min($va,$vb)}] [expr {$x0 + 0.95}] [expr {max($va,$vb)}]
      }
    }
  }
}
# ---- supplies: a TopMetal1 strap of each over every unit row, tapped in every column -------------
# vss over the row's control half (unit y -7.5 to 1.5 above the vss track; the straps of two rows
# that face one control band merge), vdd from 2.36 to 0.54 below the vdd track (1.64 um clear of vss
# and of the gate band's TopMetal1 pads);
# both run right to the TopMetal2 straps beyond the control buses (drawn in core, with the ports). A
# column's taps, 8 um into the unit: Via3, Via4 (three cuts each), M5 and TopVia1 on the vss track
# and on the vdd track (M5 down to the TopVia1 1.45 um below it).
set SUPX 8.0
set SUPR {262.0 272.0 277.0 287.0}   ;# TopMetal2 straps: vss x1 x2, vdd x1 x2; 5 um apart (TM2.bR)
proc supplies {} {
  global NR NC SUPX SUPR
  lassign $SUPR s1 s2 d1 d2
  set vs [ty vss]; set vd [ty vdd]   ;# the unit's vss and vdd tracks
  set xr [expr {$d2 + 1.0}]
  for {set r 0} {$r < $NR} {incr r} {
    set f [flip $r]
    set y0 [rowy $r]
    proc uy {u} "return \[expr {$y0 + $f * \$u}\]"
    set a [uy -7.5]; set b [uy [expr {$vs + 1.5}]]
    rect metal6 2.0 [expr {min($a,$b)}] $xr [expr {max($a,$b)}]
    set a [uy [expr {$vd - 2.36}]]; set b [uy [expr {$vd - 0.54}]]
    rect metal6 2.0 [expr {min($a,$b)}] $xr [expr {max($a,$b)}]
    # at the TopMetal2 straps: the vdd strap 4.36 um tall, for two rows of TopVia2
    set b [uy [expr {$vd + 2.0}]]
    rect metal6 $d1 [expr {min($a,$b)}] $xr [expr {max($a,$b)}]
    set a [uy [expr {$vd - 2.31}]]; set b [uy [expr {$vd + 1.95}]]
    tv2 [expr {$d1 + 0.3}] [expr {min($a,$b)}] [expr {$d2 - 0.3}] [expr {max($a,$b)}]
    set a [uy -7.45]; set b [uy [expr {$vs + 1.45}]]
    tv2 [expr {$s1 + 0.3}] [expr {min($a,$b)}] [expr {$s2 - 0.3}] [expr {max($a,$b)}]
    for {set c 0} {$c < $NC} {incr c} {
      set x0 [expr {[colx $c] + $SUPX}]
      foreach u [list $vs $vd] {
        set yy [uy $u]
        rect via3 [expr {$x0 - 0.515}] [expr {$yy - 0.1}] [expr {$x0 + 0.515}] [expr {$yy + 0.1}]
        rect metal4 [expr {$x0 - 0.61}] [expr {$yy - 0.15}] [expr {$x0 + 0.61}] [expr {$yy + 0.15}]
        rect via4 [expr {$x0 - 0.515}] [expr {$yy - 0.1}] [expr {$x0 + 0.515}] [expr {$yy + 0.1}]
      }
      set a [uy [expr {$vs - 0.31}]]; set b [uy [expr {$vs + 0.31}]]
      rect metal5 [expr {$x0 - 0.61}] [expr {min($a,$b)}] [expr {$x0 + 0.61}] [expr {max($a,$b)}]
      tv1 [expr {$x0 - 0.31}] [expr {min($a,$b)}] [expr {$x0 + 0.31}] [expr {max($a,$b)}]
      set a [uy [expr {$vd - 1.76}]]; set b [uy [expr {$vd + 0.15}]]
      rect metal5 [expr {$x0 - 0.61}] [expr {min($a,$b)}] [expr {$x0 + 0.61}] [expr {max($a,$b)}]
      set a [uy [expr {$vd - 1.76}]]; set b [uy [expr {$vd - 1.14}]]
      tv1 [expr {$x0 - 0.31}] [expr {min($a,$b)}] [expr {$x0 + 0.31}] [expr {max($a,$b)}]
    }
  }
}
# ---- headroom labels (design review W4): the inner nets of the unit nearest the array's centre and
# the unit farthest from it, for each VGA and bit (bit 0: its one unit), named hr_<vga><bit><c|e>_<node>;
# kept as {name x y} for core to label on M3 over the unit's own track
set hrlab {}
proc hrlabels {cells} {
  # each bit's units by distance from the centre; the nearest is c, the farthest other unit e (a
  # bit's units come in point-symmetric pairs at one distance, bit 1 is one such pair)
  set all [dict create]
  dict for {rc v} $cells {
    if {$v eq "dummy"} continue
    lassign [split $rc ,] r c
    dict lappend all [join $v ""] [list [expr {($r - 3.5)**2 + ($c - 7.5)**2}] $r $c]
  }
  set best [dict create]
  dict for {key l} $all {
    set l [lsort -real -index 0 $l]
    lassign [lindex $l 0] - rn cn
    lassign [lindex $l end] - rf cf
    dict set best $key [list - $rn $cn - $rf $cf]
  }
  dict for {key v} $best {
    lassign $v - rn cn - rf cf
    set which [list c $rn $cn]
    if {[string index $key end] ne "0"} { lappend which e $rf $cf }
    foreach {w r c} $which {
      set rv [expr {($r / 2) % 2}]
      set cell [expr {$rv ? "vga_unit_r" : "vga_unit"}]
      foreach node {t s ds dp dn ddp ddn} {
        set ::trkswap $rv
        set yy [expr {[rowy $r] + [flip $r] * [ty $node]}]
        set xx [expr {[colx $c] + [dict get $::segx $cell,$node]}]
        lappend ::hrlab [list hr_${key}${w}_$node $xx $yy]
      }
    }
  }
  set ::trkswap 0
}

proc draw_array {} {
  global NR NC UW UH ugates rowvga blines alines
  load vga_array -silent
  box values 0 0 0 0
  set cells [placement]
  set x1 [expr {[colx $NC] + $UW}]
  # units, dummies, and each unit's gate stubs (M2) out to its lines
  for {set r -1} {$r <= $NR} {incr r} {
    set f [flip $r]
    for {set c -1} {$c <= $NC} {incr c} {
      set x [colx $c]; set y [rowy $r]
      set v {dummy}
      if {$r >= 0 && $r < $NR && $c >= 0 && $c < $NC} { set v [dict get $cells $r,$c] }
      if {$v eq "dummy"} { place vga_dummy d_${r}_$c $x $y [expr {$f > 0 ? 0 : "v"}]; continue }
      lassign $v g k
      set rv [expr {($r / 2) % 2}]
      place [expr {$rv ? "vga_unit_r" : "vga_unit"}] u${g}${k}_${r}_$c $x $y [expr {$f > 0 ? 0 : "v"}]
      foreach s [expr {$rv ? $::uouts_r : $::uouts}] {
        lassign $s net sx sy
        set sx [expr {$x + $sx}]
        set ry [raily [expr {$r / 2}] $net]
        vwire metal4 $sx [expr {$y + $f * $sy}] $ry
        via 4 $sx $ry v h
      }
      foreach s [expr {$rv ? $::ugates_r : $ugates}] {
        lassign $s net sx side
        set sx [expr {$x + $sx}]
        if {$side eq "up"} {
          set edge [expr {$y + $f * $UH}]
          set ly [bandy [expr {$r / 2}] [bandk $r $net]]
        } else {
          set edge $y
          set ly [ctly $r [lsearch $alines [expr {$net in {mag magb} ? "$net$k" : $net}]]]
        }
        vwire metal2 $sx $edge [expr {$ly + ($ly > $edge ? 0.25 : -0.25)}]
        via 2 $sx $ly v h
      }
    }
  }
  # straps and buses (M4): vss and vdd 2 um wide on both sides; outp, outn 0.5 um and the control
  # lines 0.3 um at the right. The gate buses at the left belong to the core's trunk.
  set bl [expr {[rowy -1] + 2.0}]
  set bh [expr {[rowy 8] - 2.0}]
  set lbus [dict create vss -1.5 vdd -4.5]
  set rbus [dict create vss [expr {$x1 + 1.5}] vdd [expr {$x1 + 4.5}] outp [expr {$x1 + 9.0}] outn [expr {$x1 + 13.0}]]
  set j 0
  foreach net {qs_i qx_i qs_q qx_q} { dict set rbus $net [expr {$x1 + 17.0 + 0.6 * $j}]; incr j }
  foreach g {i q} { foreach net $alines { dict set rbus ${net}_$g [expr {$x1 + 17.0 + 0.6 * $j}]; incr j } }
  foreach net {vss vdd} { vwire metal4 [dict get $lbus $net] $bl $bh 2.0 }
  # the summing buses span only their rails (the lowest pair's to the highest pair's), so that fewer
  # rows' lines pass under them; their ports sit at the top rail
  set ry {}
  foreach p {0 1 2 3} { foreach net {outp outn} { lappend ry [raily $p $net] } }
  set ::outspan [list [expr {[tcl::mathfunc::min {*}$ry] - 0.25}] [expr {[tcl::mathfunc::max {*}$ry] + 0.25}]]
  dict for {net bx} $rbus {
    if {$net in {outp outn}} { vwire metal4 $bx {*}$::outspan 0.5; continue }
    vwire metal4 $bx $bl $bh [expr {$net in {vss vdd} ? 2.0 : 0.3}]
  }
  for {set r -1} {$r <= $NR} {incr r} {
    set f [flip $r]
    # vss and vdd tracks of the row (M3) out to both straps, three vias on each
    foreach net {vss vdd} {
      if {$net eq "vdd" && ($r < 0 || $r >= $NR)} continue
      set yy [expr {[rowy $r] + $f * [ty $net]}]
      hwire metal3 $yy [expr {[dict get $lbus $net] - 0.9}] [expr {[dict get $rbus $net] + 0.9}]
      foreach bx [list [dict get $lbus $net] [dict get $rbus $net]] {
        foreach dx {-0.6 0 0.6} { via 3 [expr {$bx + $dx}] $yy h v }
      }
    }
    if {$r < 0 || $r >= $NR} continue
    set g [lindex $rowvga $r]
    # summing rails (M5) over the pair's gate band, to their buses
    foreach net [expr {$r % 2 ? {} : {outp outn}}] {
      set yy [raily [expr {$r / 2}] $net]
      hwire metal5 $yy [expr {[colx 0] + 0.2}] [expr {[dict get $rbus $net] + 0.25}] 0.26
      via 4 [dict get $rbus $net] $yy v h
    }
    # the row's qs and qx lines, and the pair's signal lines with its lower row: signal lines run to
    # the left, qs and qx to the right
    foreach k [expr {$r % 2 ? {} : {0 1 2 3}}] {
      set yy [bandy [expr {$r / 2}] $k]
      set net [lindex $blines $k]
      set ln [lnet $g $net]
      if {$net in {inp inn}} {
        # 0.6 um wide (68 ohm end to end at 0.26 um), fed at every column from the pair's spine
        hwire metal3 $yy [expr {[colx 0] + 0.5}] [expr {[colx [expr {$NC - 1}]] + max($::sigx, $::TAPX + 0.515) + 0.25}] 0.6
      } else {
        hwire metal3 $yy [expr {[colx 0] + 0.5}] [dict get $rbus $ln]
        via 3 [dict get $rbus $ln] $yy h v
      }
    }
    # the row's control lines
    set j 0
    foreach net $alines {
      set yy [ctly $r $j]
      incr j
      hwire metal3 $yy [expr {[colx 0] + 1.3}] [dict get $rbus ${net}_$g]
      via 3 [dict get $rbus ${net}_$g] $yy h v
    }
  }
  rfspines
  supplies
  hrlabels $cells
  set ::lbus $lbus; set ::rbus $rbus; set ::busy [list $bl $bh]
  set ::cuts {}
  cellbox vga_array
}
draw_array

# ---- ppf: the polyphase filter as a four-fold ring ----------------------------------------------
# One phase cell (xschem/ppf.sch, phase k: R1_k, C1_k, R2_k, C2_k) is drawn in the ring's own
# coordinates for phase 0 (the bottom side) and placed four times, turned by 90 degrees each, so that
# every phase has the same wiring. Phase k owns two corner pads, A_k (in_k: R1_k's input and the top
# plate of C1_(k-1)) and B_k (m_k); its own top plates run on TopMetal1 to the next phase's pads.
# Its output (R2_k and the bottom plate of C2_k) is an M3 line below it, left at E_k.
# A_0 is in0 (Cin and Rb), A_1..A_3 are vcm.
# a pad stack at a ring corner (A_k, B_k): M1 to M5 pads 2.4 um square with a 5 x 5 array of each
# via, and a 2 x 2 TopVia1 array to TopMetal1 (single cuts put about 38 ohm, by the kit's via
# resistance, in series with C1 and with the C2 of the phase before)
proc stack {x y {lo 1} {hi 6}} {
  for {set n $lo} {$n < $hi} {incr n} {
    if {$n < 5} {
      vstack [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}] $n [expr {$n + 1}]
    } else {
      rect metal5 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
      rect metal6 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
      tv1 [expr {$x-0.75}] [expr {$y-0.75}] [expr {$x+0.75}] [expr {$y+0.75}]
    }
  }
}
# the filter outputs' trunk: R2 at x = R2X of the phase cell; the radial TopMetal2 run RW wide at
# x = RC, from the landing in to RR from the ring's centre. The four phases' runs meet as a pinwheel
# (ip from below, qn from the right, in from above, qp from the left) and leave to the right as one
# bundle that stays within 14 um of the centre line, clear of the gate-band spines of pairs 1 and 2.
set R2X 5.0
set RW 2.5
set RR 14.0
set RC [expr {$RR - $RW / 2}]
mkdev rp_r1  rppd {w 4 l 1.28 bar 0 guard 0 vias 0}
mkdev rp_r2  rppd {w 4 l 2.05 bar 0 guard 0 vias 0}
mkdev rp_rb  rppd {w 1 l 3.6 bar 0 guard 0 vias 0}
mkdev cm_c1  cap_cmim {w 20.3 l 20.3}
mkdev cm_c2  cap_cmim {w 14.1 l 14.1}
mkdev cm_dec cap_cmim {w 40.8 l 40.8}
mkdev cm_in  cap_cmim {w 51.6 l 51.6}
set PA {-50 -50}    ;# A_0
set PB {-32 -50}    ;# B_0
proc draw_phase {} {
  global PA PB term
  load ppf_phase -silent
  box values 0 0 0 0
  lassign $PA ax ay; lassign $PB bx by
  stack $ax $ay
  stack $bx $by
  # R1 and R2 along the bottom (turned to run left to right), on one M1 line through B
  set r1 [lindex [dict get $term rp_r1 R1] 0 1]
  set r2 [lindex [dict get $term rp_r2 R1] 0 1]
  place rp_r1 R1 -41 -50 90
  place rp_r2 R2 $::R2X -50 90
  hwire metal1 -50 $ax [expr {-41 - $r1 + 0.1}] 1.5
  # m_k from R1 past B to R2, 1.5 um wide: R2 sits next to C2, 45 um on (about 3 ohm in series with
  # R2's 150, the same on every phase)
  hwire metal1 -50 [expr {-41 + $r1 - 0.1}] [expr {$::R2X - $r2 + 0.1}] 1.5
  # the output node: R2's right contact, a via array up to M5, and on M5 straight into C2's bottom
  # plate (R2 and C2 meet here; the first drawing had 45 ohm of M3 line and single vias between them)
  set xo [expr {$::R2X + $r2 - 0.08}]
  vstack $xo -51.9 [expr {$xo + 2.6}] -48.1 1 5
  rect metal5 $xo -51.9 [expr {$xo + 5.8}] -44.0
  # C1 at (-8, -35): top plate (TM1) down to y = -50 and on to A_1 = (50, -50); bottom plate
  # (M5) to B
  place cm_c1 C1 -8 -35
  vwire metal6 -8 -40 -50 2.0
  hwire metal6 -50 -9 50 2.0
  # 6 um and 3 um of M5 (1 um drawn first: about 2 ohm by sheet resistance in series with C1)
  rect metal5 -33.5 -43 -18 -37
  vwire metal5 -32 -37 -50 3.0
  # C2 at (16, -37): top plate along y = -32 to B_1 = (50, -32)
  place cm_c2 C2 16 -37
  hwire metal6 -32 16 50 2.0
  # the trunk's start: M5 down to a TopMetal1 landing (1.64 um clear of C1's top-plate line above it,
  # and of the vcm ring that three phases face below it), two TopVia2 up to the radial TopMetal2 run
  # (2.5 um) that leaves towards the ring's centre over C2's own top plate (m_(k+1): C2 itself)
  rect metal5 $xo -57.0 [expr {$xo + 3.0}] -48.1
  tv1 [expr {$xo + 0.4}] -56.9 [expr {$xo + 2.6}] -53.1
  rect metal6 $xo -57.36 [expr {$::RC + 1.75}] -52.64
  tv2 [expr {$::RC - 1.25}] -57.3 [expr {$::RC + 1.25}] -52.7
  vwire metal7 $::RC -57.36 [expr {-$::RR}] $::RW
  cellbox ppf_phase
}
draw_phase

# ppf: the ring, Rb and Cin at A_0's corner, vcm on TopMetal1 round three sides, the four vcm
# decoupling capacitors (40.8 um, under the kit's 75 um MIM.g limit, design review V3) in a block at
# the left. Ports of the cell: rfin (Cin's top plate), the radial trunk runs (TopMetal2), vcm (the TM1 ring), and
# vss (a TopMetal2 pad over the decoupling block).
set PPFX 0; set PPFY 0
proc draw_ppf {} {
  global term
  load ppf -silent
  box values 0 0 0 0
  foreach k {0 1 2 3} o {0 270 180 90} { place ppf_phase P$k 0 0 $o }
  # Rb from A_0 to vcm, left of the corner
  set rb [lindex [dict get $term rp_rb R1] 0 1]
  place rp_rb Rb -60 -34
  vwire metal1 -60 [expr {-34 - $rb + 0.1}] -50.25 0.5
  hwire metal1 -50 -60.25 -50 0.5
  vwire metal1 -60 [expr {-34 + $rb - 0.1}] -29 0.5
  stack -60 -29
  # vcm ring (TM1): left side from Rb up, top, right side down to A_1; stubs from A_1, A_2, A_3
  # 4 um wide, widened outwards: less resistance between the corners A_1..A_3 and the decoupling block
  rect metal6 -63 -30 -59 67
  rect metal6 -63 59 63 63
  rect metal6 59 -51 63 63
  hwire metal6 -50 50 63 2.0
  hwire metal6 50 50 61 2.0
  hwire metal6 50 -63 -50 2.0
  # Cin at the corner below-left; its bottom plate (M5) to A_0
  place cm_in Cin -95 -60
  hwire metal5 -50 -69 -50 1.0
  # decoupling block: tops (vcm) to the ring, bottoms (vss) joined on M5
  foreach {x y} {-90 20 -90 66 -136 20 -136 66} { place cm_dec Cdec_${x}_$y $x $y }
  foreach y {20 66} { hwire metal6 $y -118 -60 2.0; hwire metal5 [expr {$y - 15}] -116 -110 1.0 }
  foreach x {-90 -136} { vwire metal5 [expr {$x + 15}] 40 46 1.0 }
  vwire metal5 -90 -1 -6 1.0
  rect metal5 -91.5 -8 -88.5 -5
  rect metal6 -92 -8.5 -88 -4.5
  rect via5 -90.31 -6.81 -89.69 -6.19
  rect metal7 -93 -9.5 -87 -3.5
  rect via6 -90.95 -7.45 -89.05 -5.55
  cellbox ppf
}
draw_ppf

# ---- vga_ctrl: one row of devices, PMOS at the left in one n-well ------------------------------
# Source and drain stubs run down to tracks below the row, gate stubs up to tracks above it; a net
# on both (en_b, sign_b, ibn) joins at the right end. Every port's track runs out at the left edge.
mkdev pm_2   sg13_lv_pmos {w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev pm_4   sg13_lv_pmos {w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev pm_8   sg13_lv_pmos {w 8 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev pm_2x2 sg13_lv_pmos {w 2 l 0.13 nf 2 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev nm_1   sg13_lv_nmos {w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev nm_2   sg13_lv_nmos {w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev nm_4   sg13_lv_nmos {w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
mkdev nm_dio sg13_lv_nmos {w 2 l 0.5 nf 8 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set ctrl_lo {vdd vss en_b ibn sign_b Nqs_x Nqx_x qs qx magb0 magb1 magb2 magb3 magb4 magb5}
set ctrl_hi {en en_b sign sign_b ibn mag0 mag1 mag2 mag3 mag4 mag5}
set ctrl_ports {sign mag5 mag4 mag3 mag2 mag1 mag0 en ibn qs qx magb5 magb4 magb3 magb2 magb1 magb0 vdd vss}
set CY 9.0   ;# bottom of every device's source/drain contacts
proc cly {net} { global ctrl_lo CY; return [expr {$CY - 2.0 - 0.5 * [lsearch $ctrl_lo $net]}] }
proc chy {net} { global ctrl_hi CY; return [expr {$CY + 9.0 + 0.5 * [lsearch $ctrl_hi $net]}] }
proc draw_ctrl {} {
  global term CY ctrl_lo ctrl_hi ctrl_ports
  load vga_ctrl -silent
  box values 0 0 0 0
  # inst cell w nf l contact-nets gate
  set devs {
    Ienp  pm_2   2 1 0.13 {en_b vdd}            en
    Isgp  pm_2   2 1 0.13 {sign_b vdd}          sign
    Nqspa pm_2x2 2 2 0.13 {vdd Nqs_x vdd}       sign
    Nqspb pm_2x2 2 2 0.13 {Nqs_x qs Nqs_x}      en_b
    Nqxpa pm_2x2 2 2 0.13 {vdd Nqx_x vdd}       sign_b
    Nqxpb pm_2x2 2 2 0.13 {Nqx_x qx Nqx_x}      en_b
    Imag0p pm_2  2 1 0.13 {magb0 vdd}           mag0
    Imag1p pm_2  2 1 0.13 {magb1 vdd}           mag1
    Imag2p pm_2  2 1 0.13 {magb2 vdd}           mag2
    Imag3p pm_2  2 1 0.13 {magb3 vdd}           mag3
    Imag4p pm_4  4 1 0.13 {magb4 vdd}           mag4
    Imag5p pm_8  8 1 0.13 {magb5 vdd}           mag5
    Ienn  nm_1   1 1 0.13 {en_b vss}            en
    Isgn  nm_1   1 1 0.13 {sign_b vss}          sign
    Nqsna nm_1   1 1 0.13 {qs vss}              sign
    Nqsnb nm_1   1 1 0.13 {qs vss}              en_b
    Nqxna nm_1   1 1 0.13 {qx vss}              sign_b
    Nqxnb nm_1   1 1 0.13 {qx vss}              en_b
    Imag0n nm_1  1 1 0.13 {magb0 vss}           mag0
    Imag1n nm_1  1 1 0.13 {magb1 vss}           mag1
    Imag2n nm_1  1 1 0.13 {magb2 vss}           mag2
    Imag3n nm_1  1 1 0.13 {magb3 vss}           mag3
    Imag4n nm_2  2 1 0.13 {magb4 vss}           mag4
    Imag5n nm_4  4 1 0.13 {magb5 vss}           mag5
    Mpd   nm_2   2 1 0.13 {ibn vss}             en_b
    Mdio  nm_dio 2 8 0.5  {vss ibn vss ibn vss ibn vss ibn vss} ibn
  }
  set x 1.5
  set pend 0
  foreach {inst cell w nf l nets g} $devs {
    lassign [dict get $::bb $cell] llx lly urx ury
    if {[string match nm* $cell] && $pend == 0} { set pend $x; set x [expr {$x + 2.5}] }
    set xc [expr {$x - $llx}]
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set cy [lindex [dict get $term $cell $first] 0 1]
    set y0 [expr {$CY - $cy + ($w / 2.0 - 0.07)}]
    place $cell $inst $xc $y0
    lassign [contacts $cell $xc $y0 $nf $l] xs yc
    foreach cx $xs n $nets {
      via 1 $cx [expr {$CY + 0.15}]
      stub $n $cx [expr {[cly $n] - 0.25}] [expr {$CY + 0.4}]
      via 2 $cx [cly $n] v h
    }
    set yg [gatey $cell $y0]
    rect metal1 [expr {$xc - 0.13}] [expr {$yg - 0.08}] [expr {$xc + 0.13}] [expr {$yg + 0.45}]
    via 1 $xc [expr {$yg + 0.2}]
    stub $g $xc [expr {$yg - 0.05}] [expr {[chy $g] + 0.25}]
    via 2 $xc [chy $g] v h
    set x [expr {$x + ($urx - $llx) + 0.6}]
  }
  set xend [expr {$x + 0.5}]
  # n-well over the PMOS with an n-tap on vdd, a p-tap under the NMOS on vss (M1 strips at y = CY - 1.2)
  set yt [expr {$CY - 1.2}]
  rect nwell 0.2 [expr {$yt - 0.6}] [expr {$pend + 0.3}] [expr {$CY + 9.0}]
  rect nsd 0.8 [expr {$yt - 0.2}] [expr {$pend - 0.4}] [expr {$yt + 0.2}]
  rect psd [expr {$pend + 2.0}] [expr {$yt - 0.2}] [expr {$xend - 0.5}] [expr {$yt + 0.2}]
  hwire metal1 $yt 0.8 [expr {$pend - 0.4}] 0.42
  hwire metal1 $yt [expr {$pend + 2.0}] [expr {$xend - 0.5}] 0.42
  for {set tx 1.1} {$tx < $pend - 0.6} {set tx [expr {$tx + 1.0}]} { rect nsc [expr {$tx-0.08}] [expr {$yt-0.08}] [expr {$tx+0.08}] [expr {$yt+0.08}] }
  for {set tx [expr {$pend + 2.3}]} {$tx < $xend - 0.7} {set tx [expr {$tx + 1.0}]} { rect psc [expr {$tx-0.08}] [expr {$yt-0.08}] [expr {$tx+0.08}] [expr {$yt+0.08}] }
  # tap strips to their tracks, at the ends (clear of the device stubs)
  via 1 0.55 $yt
  rect metal1 0.42 [expr {$yt - 0.21}] 0.8 [expr {$yt + 0.21}]
  stub vdd 0.55 [expr {[cly vdd] - 0.25}] [expr {$yt + 0.25}]
  via 2 0.55 [cly vdd] v h
  via 1 [expr {$xend - 0.3}] $yt
  rect metal1 [expr {$xend - 0.5}] [expr {$yt - 0.21}] [expr {$xend - 0.17}] [expr {$yt + 0.21}]
  stub vss [expr {$xend - 0.3}] [expr {[cly vss] - 0.25}] [expr {$yt + 0.25}]
  via 2 [expr {$xend - 0.3}] [cly vss] v h
  # nets on both sides join at the right end
  set jx [expr {$xend + 0.5}]
  foreach net {en_b sign_b ibn} {
    stub $net $jx [expr {[cly $net] - 0.25}] [expr {[chy $net] + 0.25}]
    via 2 $jx [cly $net] v h
    via 2 $jx [chy $net] v h
    set jx [expr {$jx + 0.6}]
  }
  # tracks: ports run out to the left edge (x = 0), other nets span their stubs
  global stubs
  foreach net [concat $ctrl_lo $ctrl_hi] side [concat [lrepeat [llength $ctrl_lo] lo] [lrepeat [llength $ctrl_hi] hi]] {
    set yy [expr {$side eq "lo" ? [cly $net] : [chy $net]}]
    set xs {}
    foreach s $stubs {
      if {[lindex $s 0] ne $net} continue
      lassign $s - sx s1 s2
      if {$s1 <= $yy && $yy <= $s2} { lappend xs $sx }
    }
    if {![llength $xs]} continue
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$net in $ctrl_ports && !($net eq "ibn" && $side eq "lo") && !($net in {vdd vss} && 0)} { set xa 0 }
    hwire metal3 $yy $xa $xb
  }
  checkstubs vga_ctrl
  cellbox vga_ctrl
}
draw_ctrl

# ---- core: the array, the ppf ring at its left, the two vga_ctrl cells below its control buses ----
# The trunk: each filter output climbs from its R2-C2 node to a radial TopMetal2 run drawn in the
# phase cell (the four alike); at the ring's centre they turn right as one bundle with vss shields
# between the lines, cross the qn side over C1's vcm plate, and meet their TopMetal1 gate buses
# (4 um) at the array's left, whose middle height they share; each bus feeds its net's two spines.
# The supplies enter at their ports on TopMetal2 straps right of the control buses. The control
# buses run down past the array to the vga_ctrl cells. Every port is labelled on metal drawn in this
# cell.
proc draw_core {} {
  global lbus rbus busy ctrl_lo ctrl_hi NC
  load core -silent
  box values 0 0 0 0
  place vga_array A 0 0
  set X0 -100; set Y0 [expr {([rowy 0] + [rowy 7]) / 2.0}]
  place ppf PPF $X0 $Y0
  lassign $busy bl bh
  global RR RC RW SPX SUPR
  # the gate buses: TopMetal1, 3 um wide, all over the same height (the lowest spine to the highest),
  # order ip in qp qn from the left, with a vss strip (1.9 um) on each side of each, 1.64 um clear: every
  # bus has vss for both neighbours (side by side 2 um apart, the inner two had a filter output on
  # each side and the outer ones vcm or nothing); each spine meets its own bus through 2 TopVia2
  set gy1 [lindex [spiney 0 0] 0]; set gy2 [lindex [spiney 3 3] 1]
  set gbus [dict create]
  set gsh {}
  set x $SPX
  foreach net {ip in qp qn -} {
    lappend gsh $x; rect metal6 $x $gy1 [expr {$x + 1.9}] $gy2
    set x [expr {$x + 1.9 + 1.64}]
    if {$net eq "-"} break
    dict set gbus $net [expr {$x + 1.5}]
    rect metal6 $x $gy1 [expr {$x + 3.0}] $gy2
    set x [expr {$x + 3.0 + 1.64}]
  }
  foreach p {0 1 2 3} g {i q q i} {
    foreach k {0 3} pol {p n} {
      lassign [spiney $p $k] s1 s2
      set bx [dict get $gbus $g$pol]
      tv2 [expr {$bx - 1.45}] [expr {$s1 + 0.05}] [expr {$bx + 1.45}] [expr {$s2 - 0.05}]
    }
  }
  # the trunk bundle, ring coordinates (centre X0, Y0), 2.5 um TopMetal2 lines: from the pinwheel of
  # the phases' radial runs (ip's ends at (RC, -RR) from below, qn's at (RR, RC), in's at (-RC, RR),
  # qp's at (-RR, -RC)) to the right at y = -12.75 (ip), -4.25 (qp), 4.25 (in), 12.75 (qn), with vss
  # shields (2 um) between them, 2 um clear; each line runs on over all four buses to x = XE and
  # meets its own bus through two TopVia2. ip's and qn's lines start 9.5 um left of the centre (the
  # shorter two: their dangling heads add 21.5 um of the same line, as their paths are 29 and 75 um
  # shorter than qp's and in's)
  set xe [expr {[dict get $gbus qn] + 2.5 - $X0}]
  set h [expr {$RW / 2}]
  set trunk [dict create ip [list -9.5 [expr {-$RC}]] qp [list [expr {-$RR}] -4.25] in [list [expr {-$RR}] 4.25] qn [list -9.5 $RC]]
  proc rr {layer x1 y1 x2 y2} "rect \$layer \[expr {$X0 + \$x1}\] \[expr {$Y0 + \$y1}\] \[expr {$X0 + \$x2}\] \[expr {$Y0 + \$y2}\]"
  dict for {net v} $trunk {
    lassign $v x1 yc
    rr metal7 $x1 [expr {$yc - $h}] $xe [expr {$yc + $h}]
    set bx [expr {[dict get $gbus $net] - $X0}]
    rr via6 [expr {$bx - 1.45}] [expr {$yc - $h + 0.05}] [expr {$bx + 1.45}] [expr {$yc + $h - 0.05}]
    # the filter outputs named at their feed (the model bench drives and reads them)
    netlab $net metal6 [expr {$X0 + $bx}] [expr {$Y0 + $yc}]
  }
  # qp's and in's jogs from their radial ends to their lines
  rr metal7 [expr {-$RR}] [expr {-$RR}] [expr {-$RR + $RW}] -3.0
  rr metal7 [expr {-$RR}] 3.0 [expr {-$RR + $RW}] $RR
  # shields, on to the rows' vss strap over the control band of rows 3 and 4 (two TopVia2 each)
  foreach yc {-8.5 0 8.5} {
    rr metal7 -9.5 [expr {$yc - 1.0}] [expr {8.0 - $X0}] [expr {$yc + 1.0}]
    rr via6 [expr {3.0 - $X0}] [expr {$yc - 0.95}] [expr {7.9 - $X0}] [expr {$yc + 0.95}]
    foreach gx $gsh { tv2 $gx [expr {$Y0 + $yc - 0.95}] [expr {$gx + 1.9}] [expr {$Y0 + $yc + 0.95}] }
  }
  # ppf's vss (TopMetal2 pad over the decoupling block) up past the block and along the array's top
  # to the left vss strap (M4), clear of the trunk and the ring
  set px [expr {$X0 - 90}]; set ty [expr {[rowy 8] - 8.5}]
  rect metal7 [expr {$px - 1.5}] [expr {$Y0 - 9.5}] [expr {$px + 1.5}] [expr {$ty + 1.5}]
  rect metal7 [expr {$px - 1.5}] [expr {$ty - 1.5}] 0.0 [expr {$ty + 1.5}]
  set sx [dict get $lbus vss]
  tv2 [expr {$sx - 0.95}] [expr {$ty - 0.95}] [expr {$sx + 0.95}] [expr {$ty + 0.95}]
  rect metal6 [expr {$sx - 1.0}] [expr {$ty - 1.5}] [expr {$sx + 1.0}] [expr {$ty + 2.6}]
  tv1 [expr {$sx - 0.31}] [expr {$ty + 1.6}] [expr {$sx + 0.31}] [expr {$ty + 2.22}]
  rect metal5 [expr {$sx - 0.8}] [expr {$ty - 0.4}] [expr {$sx + 0.8}] [expr {$ty + 2.3}]
  rect via4 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
  rect metal4 [expr {$sx - 0.4}] [expr {$ty - 0.4}] [expr {$sx + 0.4}] [expr {$ty + 0.4}]
  # the supplies' TopMetal2 straps right of the control buses, over the rows' straps; the ports
  # vss and vdd are labelled on them at the array's middle height
  lassign $SUPR s1 s2 d1 d2
  set sy1 [expr {[rowy 0] - 7.5}]; set sy2 [expr {[rowy 7] + 7.5}]
  rect metal7 $s1 $sy1 $s2 $sy2
  rect metal7 $d1 $sy1 $d2 $sy2
  lab vss metal7 [expr {($s1 + $s2) / 2}] $Y0
  lab vdd metal7 [expr {($d1 + $d2) / 2}] $Y0
  # headroom labels (W4) on M3 drawn here over each unit's track
  foreach l $::hrlab {
    lassign $l nm xx yy
    rect metal3 [expr {$xx - 0.13}] [expr {$yy - 0.13}] [expr {$xx + 0.13}] [expr {$yy + 0.13}]
    netlab $nm metal3 $xx $yy
  }
  # ppf ports: rfin on Cin's top plate, vcm on the TopMetal1 ring
  rect metal6 [expr {$X0 - 97}] [expr {$Y0 - 62}] [expr {$X0 - 93}] [expr {$Y0 - 58}]
  lab rfin metal6 [expr {$X0 - 95}] [expr {$Y0 - 60}]
  rect metal6 [expr {$X0 - 1}] [expr {$Y0 + 59}] [expr {$X0 + 1}] [expr {$Y0 + 61}]
  lab vcm metal6 $X0 [expr {$Y0 + 60}]
  # the two vga_ctrl cells below the control buses
  set cx [expr {[dict get $rbus outn] + 33.0}]
  set en_y {}
  foreach v {i q} cy {-32.0 -62.0} {
    place vga_ctrl C$v $cx $cy
    foreach net [concat $ctrl_lo $ctrl_hi] side [concat [lrepeat [llength $ctrl_lo] lo] [lrepeat [llength $ctrl_hi] hi]] {
      set yy [expr {$cy + ($side eq "lo" ? [cly $net] : [chy $net])}]
      set bus ""
      switch -regexp -matchvar mv -- $net {
        {^(qs|qx)$}     { if {$side eq "lo"} { set bus ${net}_$v } }
        {^magb(\d)$}    { set bus magb[lindex $mv 1]_$v }
        {^mag(\d)$}     { set bus mag[lindex $mv 1]_$v }
        {^ibn$}         { if {$side eq "hi"} { set bus ibn_$v } }
        {^(vdd|vss)$}   { set bus $net }
        {^sign$}        { hwire metal3 $yy [expr {$cx - 1.0}] [expr {$cx + 0.3}]
                          lab ${v}_sign metal3 [expr {$cx - 0.7}] $yy }
        {^en$}          { lappend en_y $yy }
      }
      if {$bus eq ""} continue
      set bx [dict get $rbus $bus]
      set w [expr {$bus in {vdd vss} ? 2.0 : 0.3}]
      vwire metal4 $bx $bl [expr {$yy - 0.3}] $w
      hwire metal3 $yy [expr {$bx - 0.25}] [expr {$cx + 0.3}]
      via 3 $bx $yy h v
      if {[regexp {^mag\d$} $net]} { lab ${v}_$net metal4 $bx [expr {$yy - 0.15}] }
      if {$net eq "ibn"} { lab ibn_$v metal4 $bx [expr {$yy - 0.15}] }
    }
  }
  # en: one M4 line joining both cells
  set ex [expr {$cx - 2.0}]
  vwire metal4 $ex [expr {[tcl::mathfunc::min {*}$en_y] - 0.3}] [expr {[tcl::mathfunc::max {*}$en_y] + 0.3}] 0.3
  foreach yy $en_y { hwire metal3 $yy [expr {$ex - 0.25}] [expr {$cx + 0.3}]; via 3 $ex $yy h v }
  lab en metal4 $ex [expr {[tcl::mathfunc::min {*}$en_y] - 0.15}]
  # rails: vdd and vss at the bottom of the right straps, ioutp and ioutn at the top of theirs (the top rail)
  foreach net {outp outn} {
    set bx [dict get $rbus $net]
    set yt [lindex $::outspan 1]
    rect metal4 [expr {$bx - 0.5}] [expr {$yt - 1}] [expr {$bx + 0.5}] $yt
    lab i$net metal4 $bx [expr {$yt - 0.5}]
  }
  cellbox core
}
draw_core
save core
gds write core.gds
puts "core: written [pwd]/core.gds"
quit -noprompt
