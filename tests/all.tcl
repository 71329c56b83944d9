# ------------------------------------------------------------------
# all.tcl   runs every tests/*.test file
# ------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts stderr "all.tcl: no test file in $folder"
    puts "0 passed, 0 failed"
    exit 1
}

# Each file runs in its own tclsh inside a scratch folder, because
# tcltest makes its temporary files in the working folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tma_tests_[pid]]
file mkdir $scratch
cd $scratch

set passed 0
set failed 0
set broken {}
foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total file_passed skipped file_failed]} {
        lappend broken $name
        continue
    }
    if {$status && $file_failed == 0} {
        lappend broken $name
    }
    if {$total == 0} {
        lappend broken $name
    }
    incr passed $file_passed
    incr failed $file_failed
}

cd $folder
file delete -force $scratch

# A file that stops early counts as one failure
foreach name [lsort -unique $broken] {
    puts "all.tcl: $name ended with an error or ran no test"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
