# ------------------------------------------------------------------------------
# rules.test   Substrate-tie reach and wide-metal spacing checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests rules]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file mkdir $folder

# ==============================================================================
# Cases
# ==============================================================================
# Each case is one small GDS written into build/, never committed. Shapes are
# boxes in um on (layer, datatype): Activ 1/0, pSD 14/0, NWell 31/0, Metal1
# 8/0, Metal2 10/0, Metal3 30/0, TopMetal2 134/0.

set cases {
    lu_far       {{1 0 0 0 1 1} {1 0 26 0 27 1} {14 0 25.9 -0.1 27.1 1.1}}
    lu_near      {{1 0 0 0 1 1} {1 0 16 0 17 1} {14 0 15.9 -0.1 17.1 1.1}}
    lu_strip     {{1 0 0 0 30 1} {1 0 -2 0 -1 1} {14 0 -2.1 -0.1 -0.9 1.1}}
    lu_well      {{1 0 0 0 1 1} {31 0 -1 -1 2 2} {1 0 26 0 27 1} {14 0 25.9 -0.1 27.1 1.1}}
    m1_close     {{8 0 0 0 0.4 1.5} {8 0 0.6 0 0.8 1.5}}
    m1_clear     {{8 0 0 0 0.4 1.5} {8 0 0.63 0 0.83 1.5}}
    m1_narrow    {{8 0 0 0 0.25 3} {8 0 0.45 0 0.65 3}}
    m1_short     {{8 0 0 0 0.4 0.9} {8 0 0.6 -1 0.8 3}}
    m2_close     {{10 0 0 0 0.5 2} {10 0 0.72 0 0.92 2}}
    m2_clear     {{10 0 0 0 0.5 2} {10 0 0.75 0 0.95 2}}
    m3_huge      {{30 0 0 0 11 12} {30 0 11.5 0 12 12}}
    m3_huge_ok   {{30 0 0 0 11 12} {30 0 11.65 0 12.15 12}}
    tm2_close    {{134 0 0 0 6 60} {134 0 10 0 12 60}}
    tm2_clear    {{134 0 0 0 6 60} {134 0 11.5 0 13.5 60}}
}

set writer {
import sys
import klayout.db as db
folder, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in sys.stdin.read().split(";"):
    if line.strip():
        number, datatype, *corners = line.split()
        top.shapes(layout.layer(int(number), int(datatype))).insert(
            db.DBox(*map(float, corners)).to_itype(layout.dbu))
layout.write(f"{folder}/{name}.gds")
}

foreach {name shapes} $cases {
    set text [join [lmap shape $shapes {join $shape " "}] ";"]
    exec $python -c $writer $folder $name << $text
}
set garbled [file join $folder garbled.gds]
set channel [open $garbled w]
puts $channel "not a GDS stream"
close $channel

# Runs the check; returns its exit code and its counts as a dict
proc check {path} {
    global root python
    set code 0
    if {[catch {exec $python [file join $root layout rules.py] $path 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set counts {}
    foreach {-> rule count} [regexp -all -inline -line {^(\S+) = (\d+)$} $output] {
        dict set counts $rule $count
    }
    return [list $code $counts]
}

proc counted {name rule} {
    global folder
    lassign [check [file join $folder $name.gds]] code counts
    return [list $code [dict get $counts $rule]]
}

# ==============================================================================
# LU.b
# ==============================================================================

test rules-1 {N+ 25 um from the nearest tie fails} {
    counted lu_far LU.b
} {1 1}

test rules-2 {N+ 15 um from a tie passes} {
    counted lu_near LU.b
} {0 0}

test rules-3 {the far end of a 30 um strip fails though its near end is tied} {
    counted lu_strip LU.b
} {1 1}

test rules-4 {N+ inside a well is no substrate diffusion} {
    counted lu_well LU.b
} {0 0}

# ==============================================================================
# Wide-metal spacing
# ==============================================================================

test rules-5 {0.2 um beside a 0.4 um Metal1 line over 1.5 um fails} {
    counted m1_close M1.e
} {1 1}

test rules-6 {0.23 um beside the same line passes} {
    counted m1_clear M1.e
} {0 0}

test rules-7 {0.2 um beside a 0.25 um line is no wide-line case} {
    counted m1_narrow M1.e
} {0 0}

test rules-8 {a wide part 0.9 um long has no run above 1 um} {
    counted m1_short M1.e
} {0 0}

test rules-9 {0.22 um beside a 0.5 um Metal2 line fails} {
    counted m2_close M2.e
} {1 1}

test rules-10 {0.25 um beside it passes} {
    counted m2_clear M2.e
} {0 0}

test rules-11 {0.5 um beside an 11 um Metal3 plate over 12 um fails only the 10 um rule} {
    lassign [check [file join $folder m3_huge.gds]] code counts
    list $code [dict get $counts M3.f] [dict get $counts M3.e]
} {1 1 0}

test rules-12 {0.65 um beside the plate passes} {
    counted m3_huge_ok M3.f
} {0 0}

test rules-13 {4 um beside a 6 um TopMetal2 line over 60 um fails} {
    counted tm2_close TM2.bR
} {1 1}

test rules-14 {5.5 um beside it passes} {
    counted tm2_clear TM2.bR
} {0 0}

# ==============================================================================
# Inputs that cannot be checked
# ==============================================================================

test rules-15 {a missing layout fails} {
    lindex [check [file join $folder missing.gds]] 0
} {2}

test rules-16 {a garbled layout fails} {
    lindex [check $garbled] 0
} {2}

cleanupTests
