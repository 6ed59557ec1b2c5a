# ------------------------------------------------------------------------------
# icarus.tcl   Compile and run of a testbench in Icarus
# ------------------------------------------------------------------------------

namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Verilog models of the kit's standard cells
proc icarus::cell_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files [list [file join $library sg13g2_stdcell.v] [file join $library sg13g2_udp.v]]
    foreach file $files {
        if {![file readable $file]} {
            error "cannot read the cell models $file"
        }
    }
    return $files
}

proc icarus::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

proc icarus::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# What the simulator printed, less the kit's known warnings
proc icarus::messages {output} {
    set kept {}
    foreach line [split $output \n] {
        if {![string match {*sorry: ifnone with an edge-sensitive path is not supported.} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Compiles the sources with top as the root module, runs the image and returns
# what the simulation printed. Both logs are kept in the run folder.
proc icarus::simulate {folder top sources} {
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }
    set image [file join $folder $top.vvp]
    file delete -force $image

    # The kit's cell models hold specify blocks that Icarus only warns about
    set status [catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} output]
    write_file [file join $folder $top.compile.log] $output
    if {$status || ![file exists $image]} {
        error "iverilog failed on $top:\n[messages $output]"
    }

    set status [catch {exec vvp -n $image 2>@1} output]
    write_file [file join $folder $top.log] $output
    if {$status} {
        error "vvp failed on $top:\n[messages $output]"
    }
    return $output
}
