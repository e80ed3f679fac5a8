set gds build/layout/ota_cmfb.gds
set picture doc/ota_cmfb_layout.png
set width 1000

# layer, colour and opacity, painted in this order
set layers {
    NWELL {230 220 150} 0.6  DIFF {0 160 0} 0.6  POLY {220 0 0} 0.7
    MET1 {0 70 255} 0.35  MET2 {190 0 190} 0.35  MET3 {0 170 170} 0.35
    MET4 {255 130 0} 0.45  MET5 {130 70 0} 0.35  MIM {250 230 0} 0.35
    MET6 {80 80 80} 0.3  CONT {0 0 0} 0.5  VIA1 {0 0 0} 0.5  VIA2 {0 0 0} 0.5
    VIA3 {0 0 0} 0.5  VIA4 {0 0 0} 0.5  VIA5 {0 0 0} 0.5
}

proc chunk {kind data} {
    set body $kind$data
    binary format Ia*I [string length $data] $body [zlib crc32 $body]
}

if {[catch {
    gds read $gds
    load ota_cmfb
    flatten -nolabels ota_cmfb_flat
    load ota_cmfb_flat
    # Magic's plot pnm draws an empty picture without a display, so the
    # flattened layout goes out as CIF and is painted here instead.
    set stem [file join [file dirname $picture] ota_cmfb_flat]
    cif write $stem
    set channel [open $stem.cif r]
    set text [read $channel]
    close $channel
    file delete $stem.cif

    # boxes per layer, in um: CIF gives centimicrons scaled by the DS factor
    if {![regexp {DS \d+ (\d+) (\d+);} $text -> numerator denominator]} {
        error "the CIF of $gds has no DS line"
    }
    set scale [expr {double($numerator) / $denominator / 100.0}]
    set layer ""
    set xmin Inf; set xmax -Inf; set ymin Inf; set ymax -Inf
    foreach line [split $text \n] {
        if {[regexp {^L (\w+);} $line -> layer]} {
            continue
        }
        if {[regexp {^\s*B (\d+) (\d+) (-?\d+) (-?\d+);} $line -> w h cx cy]} {
            set box [list [expr {($cx - $w / 2.0) * $scale}] [expr {($cy - $h / 2.0) * $scale}] \
                [expr {($cx + $w / 2.0) * $scale}] [expr {($cy + $h / 2.0) * $scale}]]
            lappend boxes($layer) $box
            lassign $box x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
            set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
        } elseif {[regexp {^\s*[PWR] } $line]} {
            error "the CIF of $gds holds a shape other than a box: $line"
        }
    }
    if {![info exists boxes(MET1)]} {
        error "the CIF of $gds holds no Metal1"
    }

    # paint each layer once per pixel over a white ground
    set pitch [expr {($xmax - $xmin) / ($width - 1)}]
    set height [expr {int(ceil(($ymax - $ymin) / $pitch)) + 1}]
    set white [lrepeat $width {255 255 255}]
    for {set row 0} {$row < $height} {incr row} {
        set image($row) $white
    }
    foreach {layer colour opacity} $layers {
        if {![info exists boxes($layer)]} {
            continue
        }
        array unset covered
        foreach box $boxes($layer) {
            lassign $box x1 y1 x2 y2
            set c1 [expr {int(round(($x1 - $xmin) / $pitch))}]
            set c2 [expr {max($c1, int(round(($x2 - $xmin) / $pitch)) - 1)}]
            set r1 [expr {int(round(($ymax - $y2) / $pitch))}]
            set r2 [expr {max($r1, int(round(($ymax - $y1) / $pitch)) - 1)}]
            for {set row $r1} {$row <= $r2} {incr row} {
                lappend covered($row) $c1 $c2
            }
        }
        foreach row [array names covered] {
            set pixels $image($row)
            set done -1
            foreach {c1 c2} [lsort -integer -stride 2 -index 0 $covered($row)] {
                for {set column [expr {max($c1, $done + 1)}]} {$column <= $c2} {incr column} {
                    set mixed {}
                    foreach old [lindex $pixels $column] new $colour {
                        lappend mixed [expr {int($old + $opacity * ($new - $old))}]
                    }
                    lset pixels $column $mixed
                }
                set done [expr {max($done, $c2)}]
            }
            set image($row) $pixels
        }
    }

    # PNG: one IDAT chunk, filter 0 on every row
    set lines {}
    for {set row 0} {$row < $height} {incr row} {
        append lines \x00 [binary format c* [concat {*}$image($row)]]
    }
    set channel [open $picture wb]
    puts -nonewline $channel \x89PNG\r\n\x1a\n
    puts -nonewline $channel [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    puts -nonewline $channel [chunk IDAT [zlib compress $lines 9]]
    puts -nonewline $channel [chunk IEND ""]
    close $channel
} message]} {
    puts stderr "ota_cmfb_layout: $message"
    exit 1
}
quit -noprompt
