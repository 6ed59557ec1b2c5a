# ------------------------------------------------------------------------------
# plots.tcl   Datasheet plots from the runs of make plots
# ------------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl RUNS OUTPUT
# RUNS holds the signoff sim folders read (ss, -40 C, several supplies) and
# snm (tt, 0.9 V). The plots are drawn by gnuplot into OUTPUT.

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run folders of one bench, as signoff sim names them (CORNER_temp_T_vdd_V)
proc points {runs bench} {
    set folders [glob -nocomplain -type d [file join $runs $bench spec $bench *]]
    if {[llength $folders] == 0} {
        fail "no run of $bench under [file join $runs $bench]"
    }
    return [lsort $folders]
}

proc supply_of {folder} {
    if {![regexp {_vdd_([0-9.]+)} [file tail $folder] -> vdd]} {
        fail "no supply in the folder name $folder"
    }
    return $vdd
}

# The last "name = number" that a run printed
proc figure {folder name} {
    set value ""
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp "^$name = (\\S+)\\s*$" $line -> number]} {
            set value $number
        }
    }
    if {![string is double -strict $value]} {
        fail "no $name in [file join $folder run.log]"
    }
    return $value
}

proc gnuplot {script} {
    if {[catch {exec -ignorestderr gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

if {$argc != 2} {
    fail "usage: tclsh doc/plots.tcl RUNS OUTPUT"
}
lassign $argv runs output
file mkdir $output
set scratch [file join $runs plots]
file mkdir $scratch

set terminal "set terminal pngcairo size 640,400 font 'sans,10'"

# ==============================================================================
# Read access against supply
# ==============================================================================
set table ""
set reads [points $runs read]
foreach folder $reads {
    set vdd [supply_of $folder]
    append table "$vdd [figure $folder t_rise_ns] [figure $folder t_fall_ns]\n"
}
write_text [file join $scratch access.txt] $table

gnuplot "$terminal
set output '[file join $output cahrow_access.png]'
set xlabel 'VDD (V)'
set ylabel 'read access (ns)'
set yrange \[0:8\]
set grid
set key top right horizontal
plot 6 title 'limit' dashtype 2 linecolor 'black', \
     '[file join $scratch access.txt]' using 1:2 with linespoints linecolor 'red' title 'Q rising', \
     '' using 1:3 with linespoints linecolor 'blue' title 'Q falling'
"

# ==============================================================================
# Both reads at the lowest supply
# ==============================================================================
set lowest [lindex [lsort -real -index 0 [lmap folder $reads {list [supply_of $folder] $folder}]] 0]
set waves [file join [lindex $lowest 1] read_waves.txt]
if {![file readable $waves]} {
    fail "cannot read $waves"
}

# Columns: time, clk, rwl15, rwl0, rbl0, rbl_rep, rso, le, q0
gnuplot "$terminal
set output '[file join $output cahrow_read.png]'
set xlabel 'time (ns)'
set ylabel 'V'
set xrange \[49:75\]
set yrange \[-0.05:1.0\]
set grid
set key outside right
plot '$waves' every ::1 using (\$1*1e9):3 with lines linecolor 'purple' title 'RWL15', \
     '' every ::1 using (\$1*1e9):4 with lines linecolor 'dark-green' title 'RWL0', \
     '' every ::1 using (\$1*1e9):5 with lines linecolor 'dark-cyan' title 'RBL0', \
     '' every ::1 using (\$1*1e9):6 with lines linecolor 'orange' title 'replica RBL', \
     '' every ::1 using (\$1*1e9):7 with lines linecolor 'goldenrod' title 'rso', \
     '' every ::1 using (\$1*1e9):8 with lines linecolor 'blue' title 'le', \
     '' every ::1 using (\$1*1e9):9 with lines linewidth 2 linecolor 'red' title 'Q0'
"

# ==============================================================================
# Hold butterfly
# ==============================================================================
set snm [lindex [points $runs snm] 0]
foreach file {snm_q.txt snm_qb.txt} {
    if {![file readable [file join $snm $file]]} {
        fail "cannot read [file join $snm $file]"
    }
}

gnuplot "$terminal
set output '[file join $output cahrow_butterfly.png]'
set size square
set xrange \[-0.03:*\]
set yrange \[-0.03:*\]
set offsets 0, 0.03, 0.03, 0
set xlabel 'q (V)'
set ylabel 'qb (V)'
set grid
plot '[file join $snm snm_q.txt]' every ::1 using 2:3 with lines title 'qb against q', \
     '[file join $snm snm_qb.txt]' every ::1 using 3:2 with lines title 'q against qb'
"

puts "plots written to $output"
