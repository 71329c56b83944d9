# ------------------------------------------------------------------
# crossings.tcl   benches at the crossings of supply, temperature, corners
# ------------------------------------------------------------------
# usage: tclsh scripts/crossings.tcl ?-jobs N? ?-benches a,b? ?-doc-only? ?-config-only?

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval crossings {
    variable processes     {tt ss ff}
    variable supplies      {1.14 1.26}
    variable temperatures  {-40 0 27 55 85}
    variable passives      {bcs wcs}
    variable benches       {sparam function noise startup model power}
    variable all_benches   $benches
    variable inner_benches {sparam}
    variable folder        build/crossings
    variable document      doc/crossings.rst

    # heading, unit, bench, figure, rows, format. Figures keep the four
    # significant digits that signoff writes, so that none is rounded onto
    # its limit.
    variable columns {
        {"Code"          ""    sparam   trim_code        {trim_code_sparam}          %.0f}
        {"S21 4 GHz"     dB    sparam   gain_4g_db       {gain_4g}                   %.4g}
        {"Ripple"        dB    sparam   ripple_db        {ripple}                    %.4g}
        {"S11 max"       dB    sparam   s11_max_db       {s11}                       %.4g}
        {"S22 max"       dB    sparam   s22_max_db       {s22}                       %.4g}
        {"K min"         ""    sparam   k_min            {rollett_k}                 %.4g}
        {"|Delta| max"   ""    sparam   delta_max        {delta}                     %.4g}
        {"NF mean"       dB    noise    nf_avg_db        {noise_figure}              %.4g}
        {"Tone gain"     dB    function gain_db          {function function_tt}      %.4g}
        {"Headroom"      mV    function headroom_mv      {headroom}                  %.4g}
        {"Interstage"    V     function interstage_v     {interstage_v}              %.4g}
        {"Supply settle" us    startup  supply_settle_us {startup_supply}            %.4g}
        {"Enable settle" us    startup  enable_settle_us {startup_enable}            %.4g}
        {"Model error"   dB    model    gain_error_db    {model_gain}                %.4g}
        {"Model IIP3"    dBm   model    iip3_dbm         {iip3}                      %.4g}
        {"Power code 8"  mW    power    supply_mw        {power}                     %.4g}
        {"Power trimmed" mW    power    supply_trim_mw   {power_trim_mw}             %.4g}
        {"Current trimmed" mA  power    supply_trim_ma   {power_trim_ma}             %.4g}
        {"Power code 15" mW    power    supply_code15_mw {power_code15_mw}           %.4g}
        {"Current code 15" mA  power    supply_code15_ma {power_code15_ma}           %.4g}
    }

    # Figures with no locked row, recorded as stretch rows so that
    # spec/values.csv holds them; the code of every command bench is kept
    # to show that the three searches agree
    variable records {
        {trim_code_sparam   sparam.trim_code     ""  "trim code chosen by the sparam bench"}
        {trim_code_function function.trim_code   ""  "trim code chosen by the function bench"}
        {trim_code_noise    noise.trim_code      ""  "trim code chosen by the noise bench"}
        {trim_code_model    model.trim_code      ""  "trim code chosen by the model bench"}
        {trim_code_power    power.trim_code      ""  "trim code chosen by the power bench"}
        {power_trim_mw      power.supply_trim_mw mW "supply power at the trimmed code, operating point"}
        {power_trim_ma      power.supply_trim_ma mA "supply current at the trimmed code, operating point"}
        {power_code15_mw    power.supply_code15_mw mW "supply power at code 15, operating point"}
        {power_code15_ma    power.supply_code15_ma mA "supply current at code 15, operating point"}
        {interstage_v       function.interstage_v V  "mean of mid2 over the measured cycles"}
        {gain_min           sparam.gain_min_db   dB "least S21 from 0.5 to 8 GHz"}
        {gain_max           sparam.gain_max_db   dB "greatest S21 from 0.5 to 8 GHz"}
    }

    # Aims of a single matrix at a held code, for a cascade of two
    # (TMA2X2 design review, H1): the gain at 4 GHz inside 11.3 to
    # 12.7 dB and spread by 1.2 dB or less, moved by 0.3 dB or less from
    # 1.14 to 1.26 V, and a ripple of 1.0 dB or less
    variable aims {gain_low 11.3 gain_high 12.7 spread 1.2 supply 0.3 ripple 1.0}
}

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

proc crossings::corner_name {process vdd temp res cap} {
    set supply [format %.0f [expr {$vdd * 100}]]
    set degrees [string map {- m} $temp]
    set resistor [string index $res 0]
    set capacitor [string index $cap 0]
    return "${process}_${supply}_${degrees}_r${resistor}_c${capacitor}"
}

# hbt follows the resistor corner
proc crossings::corners {} {
    variable processes
    variable supplies
    variable temperatures
    variable passives
    set corners {}
    foreach process $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                foreach res $passives {
                    foreach cap $passives {
                        lappend corners [dict create \
                            name [corner_name $process $vdd $temp $res $cap] \
                            process $process vdd $vdd temp $temp \
                            res $res cap $cap hbt $res \
                            trim_vdd 1.2 trim_temp 27]
                    }
                }
            }
        }
    }
    return $corners
}

# The slower benches run at the ends of the temperature range alone
proc crossings::bench_corners {bench corners} {
    variable temperatures
    variable inner_benches
    if {$bench in $inner_benches} {
        return $corners
    }
    set ends [list [lindex $temperatures 0] [lindex $temperatures end]]
    set chosen {}
    foreach corner $corners {
        if {[dict get $corner temp] in $ends} {
            lappend chosen $corner
        }
    }
    return $chosen
}

proc crossings::names {corners} {
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    return $names
}

# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

proc crossings::rule {} {
    return "# [string repeat - 66]"
}

proc crossings::config_text {corners} {
    variable records
    set lines [list [rule] "# crossings.toml   benches at the corner crossings" [rule] \
        "# Written by scripts/crossings.tcl, do not edit." \
        "" \
        {include = ["signoff/tma.limits.toml", "signoff/common/amplifier.toml"]} \
        "" \
        [rule] "# Crossings" [rule] \
        "# Each trims at its own process and passive corner, 1.2 V and 27 C." ""]
    foreach corner $corners {
        dict with corner {
            lappend lines \
                {[[corner]]} \
                "name    = \"$name\"" \
                "process = \"$process\"" \
                "vdd     = $vdd" \
                "temp    = $temp" \
                "res     = \"$res\"" \
                "cap     = \"$cap\"" \
                "hbt     = \"$hbt\"" \
                "params  = \{trim_vdd = $trim_vdd, trim_temp = $trim_temp\}" \
                ""
        }
    }
    lappend lines [rule] "# Recorded figures" [rule] ""
    foreach record $records {
        lassign $record name figure unit about
        lappend lines \
            {[[spec]]} \
            "name    = \"$name\"" \
            "figure  = \"$figure\""
        if {$unit ne ""} {
            lappend lines "unit    = \"$unit\""
        }
        lappend lines \
            "stretch = true" \
            "about   = \"$about\"" \
            ""
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Reading signoff's output
# ------------------------------------------------------------------

# values.csv as row -> where -> value
proc crossings::read_values {path} {
    set lines [split [string trimright [ngspice::read_file $path] \n] \n]
    set heads [split [string trimright [lindex $lines 0] \r] ,]
    foreach name {row where value} {
        set column($name) [lsearch -exact $heads $name]
        if {$column($name) < 0} {
            error "$path has no column '$name'"
        }
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $heads]} {
            error "$path line $number holds [llength $fields] fields, expected [llength $heads]"
        }
        set row [lindex $fields $column(row)]
        set where [lindex $fields $column(where)]
        if {[dict exists $values $row $where]} {
            error "$path gives $row at $where twice"
        }
        dict set values $row $where \
            [ngspice::number [lindex $fields $column(value)] "$path line $number, $row at $where"]
    }
    return $values
}

# "at least 11, at most 13" as {11 13}, a missing side as ""
proc crossings::read_limit {text} {
    set low ""
    set high ""
    if {$text eq "no limit"} {
        return [list $low $high]
    }
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value]} {
            set low [ngspice::number $value "limit '$text'"]
        } elseif {[regexp {^at most (\S+)$} $part -> value]} {
            set high [ngspice::number $value "limit '$text'"]
        } else {
            error "unread limit '$text'"
        }
    }
    if {$low eq "" && $high eq ""} {
        error "unread limit '$text'"
    }
    return [list $low $high]
}

# table.md as a list of {about limit status}, in the order of its lines
proc crossings::read_table {path} {
    set entries {}
    set heads ""
    foreach line [split [ngspice::read_file $path] \n] {
        if {![string match |* $line]} {
            continue
        }
        set fields {}
        foreach field [lrange [split [string map {\\| \x01} $line] |] 1 end-1] {
            lappend fields [string trim [string map {\x01 |} $field]]
        }
        if {$heads eq ""} {
            set heads $fields
            foreach name {Row Limit Status} {
                set column($name) [lsearch -exact $heads $name]
                if {$column($name) < 0} {
                    error "$path has no column '$name'"
                }
            }
            continue
        }
        if {[regexp {^-*$} [join $fields ""]]} {
            continue
        }
        if {[llength $fields] != [llength $heads]} {
            error "$path holds a line of [llength $fields] fields, expected [llength $heads]"
        }
        lappend entries [dict create about [lindex $fields $column(Row)] \
            limit [lindex $fields $column(Limit)] status [lindex $fields $column(Status)]]
    }
    if {$heads eq ""} {
        error "$path holds no table"
    }
    return $entries
}

proc crossings::outside {value limit} {
    lassign $limit low high
    expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}
}

# Bench lines ("BENCH CORNER: name=value, ...") and row lines of one
# signoff sim. Returns a dict with runs (corner -> figures or a failure)
# and rows (name -> what signoff said of it).
proc crossings::read_printout {text bench corners} {
    set runs [dict create]
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (.*)$} $line -> name said]} {
            if {[dict exists $rows $name]} {
                error "signoff printed row $name twice"
            }
            dict set rows $name [read_row $said]
            continue
        }
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> first corner rest]
                || $first ne $bench || $corner ni $corners} {
            continue
        }
        if {[dict exists $runs $corner]} {
            error "signoff printed bench $bench at $corner twice"
        }
        # signoff cuts a long line short with "and N more"
        regsub { and \d+ more$} $rest "" rest
        set figures [dict create]
        foreach pair [split $rest ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $pair -> name value]
                    || ![string is double -strict $value]} {
                set figures ""
                break
            }
            dict set figures $name $value
        }
        if {$figures eq ""} {
            dict set runs $corner [dict create failed $rest]
        } else {
            dict set runs $corner [dict create figures $figures]
        }
    }
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            error "signoff printed no line of bench $bench at $corner"
        }
    }
    return [dict create runs $runs rows $rows]
}

# signoff names the netlist ("met on the schematic") only where some cell
# is not simulated from its layout, so the netlist is empty without it
proc crossings::read_row {said} {
    set figure {(-?[0-9.]+(?:e[-+]?[0-9]+)?)}
    if {[regexp "^(met|missed|measured)(?: on (\[^:\]+))?: ${figure}(?: (\\S+))? \\((\[^)\]*)\\) at (\\S+); (\\d+) values from $figure to ${figure}(?:, (\\d+) outside)?\$" \
            $said -> status netlist worst unit limit where count least greatest outside]} {
        if {$outside eq ""} {
            set outside 0
        }
        return [dict create status $status netlist $netlist worst $worst unit $unit \
            limit $limit where $where count $count least $least greatest $greatest \
            outside $outside]
    }
    if {[regexp {^not measured: (\d+) of (\d+) runs gave no value: (.*)$} $said -> missing count reason]} {
        return [dict create status "not measured" missing $missing count $count reason $reason]
    }
    error "unread row line '$said'"
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc crossings::simulate {config bench corners jobs} {
    variable folder
    set out [file join $folder sim $bench]
    set log [file join $folder $bench.log]
    set times [file join $folder $bench.time]
    file delete -force $log $times
    puts "== signoff sim $bench at [llength $corners] crossings"
    set status [catch {
        exec /usr/bin/time -f "%e %U %S" -o $times \
            signoff sim $config $bench --corner [join [names $corners] ,] \
            --samples 0 -j $jobs --out $out >& $log
    } message options]

    # signoff sim exits 1 when a row is missed, which is a result here
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        set exit [lindex [dict get $options -errorcode] 2]
        if {$code ne "CHILDSTATUS" || $exit != 1} {
            puts stderr "signoff sim $bench failed ($message), see $log"
        }
    }
}

# Everything that one bench left, or the reason it can't be read
proc crossings::collect {bench corners} {
    variable folder
    set log [file join $folder $bench.log]
    set out [file join $folder sim $bench spec]
    set names [names $corners]
    set result [dict create corners $names]
    if {[catch {
        set text [ngspice::read_file $log]
        if {![regexp -line {^Not a sign-off\.} $text]} {
            error "signoff sim $bench did not finish, see $log"
        }
        set printout [read_printout $text $bench $names]
        dict set result values [read_values [file join $out values.csv]]

        # signoff prints no limit for a row that it could not measure, so
        # each limit is taken from table.md, whose lines follow the row lines
        set entries [read_table [file join $out table.md]]
        set rows [dict get $printout rows]
        if {[llength $entries] != [dict size $rows]} {
            error "table.md of $bench holds [llength $entries] rows, signoff printed [dict size $rows]"
        }
        foreach name [dict keys $rows] entry $entries {
            set limit [dict get $entry limit]
            if {[dict exists $rows $name limit] && [dict get $rows $name limit] ne $limit} {
                error "row $name has limit '[dict get $rows $name limit]' as printed and '$limit' in table.md"
            }
            dict set printout rows $name limit $limit
        }
        dict set result printout $printout
    } message]} {
        dict set result broken $message
    }
    if {[catch {
        # time writes a line of its own first when the exit status is not 0
        lassign [lindex [split [string trim [ngspice::read_file [file join $folder $bench.time]]] \n] end] wall user system
        dict set result wall [ngspice::number $wall "wall time of $bench"]
        dict set result cpu [expr {[ngspice::number $user "user time of $bench"] + [ngspice::number $system "system time of $bench"]}]
    }]} {
        dict set result wall ""
        dict set result cpu ""
    }
    return $result
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

# A bench's figure at a crossing as {value V}, {failed reason} or
# {"not run"}: from values.csv under its row, else from the line that
# signoff printed, because signoff leaves a row out of values.csv when
# any run lacks it
proc crossings::lookup {results bench row figure corner} {
    set result [dict get $results $bench]
    if {$corner ni [dict get $result corners]} {
        return [list "not run"]
    }
    if {[dict exists $result broken]} {
        return [list failed [dict get $result broken]]
    }
    set run [dict get $result printout runs $corner]
    if {[dict exists $run failed]} {
        return [list failed [dict get $run failed]]
    }
    if {[dict exists $result values $row $corner]} {
        return [list value [dict get $result values $row $corner]]
    }
    if {[dict exists $run figures $figure]} {
        return [list value [ngspice::number [dict get $run figures $figure] "$bench $figure at $corner"]]
    }
    return [list failed "no value of $figure was printed"]
}

# The value alone, or "" where the bench gave none at the crossing
proc crossings::figure_at {results bench row figure corner} {
    if {![dict exists $results $bench]} {
        return ""
    }
    lassign [lookup $results $bench $row $figure $corner] kind value
    expr {$kind eq "value" ? $value : ""}
}

# A cell is {value text rows-missed}, {failed reason} or {"not run"}
proc crossings::cell {results column corner} {
    lassign $column heading unit bench figure rows format
    set found [lookup $results $bench [lindex $rows 0] $figure $corner]
    if {[lindex $found 0] ne "value"} {
        return $found
    }
    set value [lindex $found 1]
    set missed {}
    foreach name $rows {
        set said [row_said $results $bench $name]
        if {[dict exists $said limit] && [outside $value [read_limit [dict get $said limit]]]} {
            lappend missed $name
        }
    }
    return [list value [format $format $value] $missed]
}

proc crossings::row_said {results bench name} {
    if {![dict exists $results $bench printout rows $name]} {
        error "signoff printed nothing of row $name"
    }
    return [dict get $results $bench printout rows $name]
}

# Every row that signoff printed must have a column in the table
proc crossings::complete {results} {
    variable columns
    set problems {}

    variable records
    set known {}
    foreach column $columns {
        lappend known {*}[lindex $column 4]
    }
    foreach record $records {
        lappend known [lindex $record 0]
    }
    dict for {bench result} $results {
        if {[dict exists $result broken]} {
            continue
        }
        foreach name [dict keys [dict get $result printout rows]] {
            if {$name ni $known} {
                lappend problems "row $name of bench $bench has no column in the table"
            }
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

proc crossings::title {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc crossings::list_table {widths rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row $rows {
        set first 1
        foreach entry $row {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $entry"]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc crossings::heading {column} {
    lassign $column heading unit
    if {$unit eq ""} {
        return [rst_escape $heading]
    }
    return [rst_escape "$heading ($unit)"]
}

# Which cells are extracted and which are schematics, for the text
proc crossings::cells_sentence {schematic} {
    if {![llength $schematic]} {
        return [list "In these runs every leaf cell was simulated from the netlist extracted from" \
            "its layout."]
    }
    return [list \
        "In these runs [join $schematic {, }] was simulated from its schematic netlist, and" \
        "every other leaf cell from the netlist extracted from its layout."]
}

# Benches that -benches left out, as a line and a blank, or nothing
proc crossings::left_out_sentence {} {
    variable benches
    variable all_benches
    set skipped {}
    foreach bench $all_benches {
        if {$bench ni $benches} {
            lappend skipped $bench
        }
    }
    if {![llength $skipped]} {
        return {}
    }
    return [list "" "The [words $skipped] [expr {[llength $skipped] > 1 ? "benches were" : "bench was"}] not run at the crossings in this run, so this document holds no figure of [expr {[llength $skipped] > 1 ? "theirs" : "its"}]."]
}

# Leaf cells that signoff simulated from their schematics, as its runs
# printed them ("Schematic of A, B; runs in ...")
proc crossings::schematic_cells {} {
    variable folder
    variable benches
    set cells {}
    foreach bench $benches {
        set log [file join $folder $bench.log]
        if {![file readable $log]} {
            continue
        }
        foreach {all list} [regexp -all -inline {Schematic of ([^;\n]+);} [ngspice::read_file $log]] {
            foreach cell [split $list ,] {
                lappend cells [string trim $cell]
            }
        }
    }
    return [lsort -unique $cells]
}

proc crossings::document_text {results corners run} {
    variable columns
    variable benches
    variable inner_benches
    variable temperatures
    set names [names $corners]
    set revision [revisions_text $results]

    # benches at the range ends alone
    set outer_benches {}
    foreach bench $benches {
        if {$bench ni $inner_benches} {
            lappend outer_benches $bench
        }
    }
    set ends [list [lindex $temperatures 0] [lindex $temperatures end]]
    set outer_count [llength [bench_corners [lindex $outer_benches 0] $corners]]
    set inner_temperatures [lrange $temperatures 1 end-1]

    set text [list \
        ".. Written by scripts/crossings.tcl (make crossings) from source [string map {`` ""} $revision]." \
        ".. Edit the script and rerun it, not this file." \
        "" \
        "=========================" \
        "TMA2X2 corner crossings" \
        "=========================" \
        "" \
        "The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and" \
        "then held over the supply range of 1.14 to 1.26 V and the temperature range of" \
        "-40 to 85 C. This document gives the [words $benches]" \
        "benches at the crossings of these ranges with the process and passive corners," \
        "run once on the design at source $revision. The [words $inner_benches] bench runs at" \
        "both ends of the supply range and at [words $temperatures] C, [llength $names] crossings in" \
        "all. The [words $outer_benches] [plural $outer_benches bench benches] [plural $outer_benches runs run]" \
        "at the ends of both ranges alone, at $outer_count crossings, because the transient" \
        "benches take several times as long per crossing." \
        "Each figure comes from ``signoff sim`` on the configuration that" \
        "``scripts/crossings.tcl`` writes into ``build/crossings/``. It includes the" \
        "locked limits, so every locked row of these benches is judged at every" \
        "crossing where its bench runs. Mismatch is left out (``--samples 0``), and the" \
        "crossings are not part of CI." \
        "" \
        {*}[cells_sentence [schematic_cells]] \
        {*}[left_out_sentence] \
        "" \
        {*}[title "1. Crossings" =] \
        "The crossings are every combination of the values below, [llength $names] in all. The" \
        "[words $inner_benches] bench runs at all of them, and the [words $outer_benches]" \
        "[plural $outer_benches bench benches] at the $outer_count crossings at [words $ends] C. Each crossing trims at its own" \
        "process, resistor and capacitor corner at 1.2 V and 27 C (``trim_vdd`` and" \
        "``trim_temp``), then runs the bench at its supply and temperature with that" \
        "code. The HBT corner follows the resistor corner. A crossing is named by its" \
        "fields in the order of the table, for example ``ss_114_m40_rb_cw`` or" \
        "``tt_126_55_rw_cb``." \
        ""]
    lappend text {*}[list_table {30 30 30} [list \
        {Field Values "In the name"} \
        {Process "tt, ss, ff" "tt, ss, ff"} \
        {VDD "1.14, 1.26 V" "114, 126"} \
        [list "Temperature, [words $inner_benches]" "[join $temperatures {, }] C" \
            [join [string map {- m} $temperatures] {, }]] \
        [list "Temperature, other benches" "[join $ends {, }] C" \
            [join [string map {- m} $ends] {, }]] \
        {"Resistors" "bcs, wcs" "rb, rw"} \
        {"Capacitors" "bcs, wcs" "cb, cw"} \
    ]]

    # results table
    set header [list Crossing]
    foreach column $columns {
        lappend header [heading $column]
    }
    set rows [list $header]
    set missed [dict create]
    set failures [dict create]
    foreach corner $names {
        set row [list "``$corner``"]
        foreach column $columns {
            set bench [lindex $column 2]
            set cell [cell $results $column $corner]
            if {[lindex $cell 0] eq "not run"} {
                lappend row "not run"
                continue
            }
            if {[lindex $cell 0] eq "failed"} {
                lappend row failed
                dict set failures [list $corner $bench [lindex $cell 1]] 1
                continue
            }
            lassign $cell kind shown rows_missed
            if {[llength $rows_missed]} {
                set shown "**$shown** ([join $rows_missed {, }])"
                foreach name $rows_missed {
                    dict lappend missed $corner $name
                }
            }
            if {[lindex $column 3] eq "trim_code"} {
                append shown [other_codes $results $corner $shown]
            }
            lappend row $shown
        }
        lappend rows $row
    }

    set unjudged {}
    foreach column $columns {
        lassign $column heading unit bench figure column_rows
        if {![dict exists $results $bench broken]
                && [dict get [row_said $results $bench [lindex $column_rows 0]] status] eq "not measured"} {
            lappend unjudged $bench
        }
    }
    set unjudged [lsort -unique $unjudged]

    lappend text {*}[title "2. Results" =] \
        "The table gives the main figures at each crossing. A figure that misses a" \
        "locked row is set in bold with the row's name. A bench that did not run at one" \
        "of its crossings, or printed no value of a figure, is shown as failed there." \
        "At [words $inner_temperatures] C the figures of the [words $outer_benches]" \
        "benches are shown as not run, since these benches are not simulated there." \
        "The code is the one chosen by the sparam bench. The codes of the function," \
        "noise, model and power benches are added in parentheses where their own search" \
        "chose another."
    if {[llength $unjudged]} {
        lappend text \
            "Where a bench failed at any crossing, signoff judges none of its rows and" \
            "writes none of their values. The figures of such a bench are taken from the" \
            "lines that signoff sim printed for it, and they are marked against the limits" \
            "in its table.md. In this run that applies to [words $unjudged]."
    }
    lappend text ""
    lappend text {*}[list_table [concat 18 [lrepeat [llength $columns] 7]] $rows]

    # missed rows
    lappend text {*}[title "3. Missed rows" =]
    if {[dict size $missed] == 0} {
        lappend text "Every locked row of these benches was met at every crossing where its bench" \
            "ran." ""
    } else {
        lappend text "The following crossings missed locked rows." ""
        dict for {corner names_missed} $missed {
            lappend text "- ``$corner``: [join [lsort -unique $names_missed] {, }]"
        }
        lappend text ""
    }
    lappend text "The row function_tt has the same figure and limits as the row function. The" \
        "specification binds it at tt alone, but ``--corner`` takes the place of every" \
        "row's corners, so it is judged at each crossing of the function bench and" \
        "listed with function. The row power, supply power at code 8, is bound at tt" \
        "alone in the same way and judged here at every crossing of the power bench." ""

    # failed runs
    lappend text {*}[title "4. Failed runs" =]
    if {![dict size $failures]} {
        lappend text "Every bench ran and printed its figures at each of its crossings." ""
    } else {
        lappend text "The following runs failed, with the reason that signoff printed." ""
        set rows [list {Crossing Bench Reason}]
        foreach failure [dict keys $failures] {
            lassign $failure corner bench reason
            lappend rows [list "``$corner``" $bench [rst_escape $reason]]
        }
        lappend text {*}[list_table {20 12 68} $rows]
    }

    # worst values
    lappend text {*}[title "5. Worst values" =] \
        "The table gives the worst value of each figure over the crossings where its" \
        "bench ran, as signoff printed it for the figure's row, with the row's limit" \
        "and the range of the figure. The codes and the interstage voltage have no" \
        "limit, so only their range is given." ""
    set rows [list {Figure Row Limit Worst Crossing Range Status}]
    foreach column $columns {
        lassign $column heading unit bench figure column_rows
        set name [lindex $column_rows 0]
        if {[dict exists $results $bench broken]} {
            lappend rows [list [heading $column] $name "" failed "" "" "bench failed"]
            continue
        }
        set said [row_said $results $bench $name]
        set limit [dict get $said limit]
        if {$limit eq "no limit"} {
            set name "none"
            set limit "none"
        }
        if {[dict get $said status] eq "not measured"} {
            lappend rows [list [heading $column] $name $limit "not judged" "" \
                [range $results $column $names] \
                "failed at [dict get $said missing] of [dict get $said count]"]
            continue
        }
        set range "[dict get $said least] to [dict get $said greatest]"
        if {$limit eq "none"} {
            lappend rows [list [heading $column] $name $limit "" "" $range "recorded"]
            continue
        }
        set status [dict get $said status]
        if {$status eq "missed"} {
            append status " at [dict get $said outside] of [dict get $said count]"
        }
        lappend rows [list [heading $column] $name $limit \
            [dict get $said worst] "``[dict get $said where]``" $range $status]
    }
    lappend text {*}[list_table {16 14 20 10 18 14 10} $rows]

    if {"sparam" in $benches} {
        lappend text {*}[drift_text $results $corners]
    }

    # run time
    lappend text {*}[title "7. Run time" =] \
        "The table gives the time of each bench over its own crossings, from one" \
        "``signoff sim`` with ``-j [dict get $run jobs]`` on a machine of 8 cores. CPU" \
        "time is the user and system time of signoff and every simulation that it" \
        "started." ""
    set rows [list {Bench Crossings "Wall (s)" "CPU (s)" "CPU per crossing (s)"}]
    foreach bench $benches {
        set count [llength [dict get $results $bench corners]]
        set wall [dict get $results $bench wall]
        set cpu [dict get $results $bench cpu]
        if {$wall eq ""} {
            lappend rows [list $bench $count "not recorded" "not recorded" "not recorded"]
            continue
        }
        lappend rows [list $bench $count [format %.0f $wall] [format %.0f $cpu] \
            [format %.1f [expr {$cpu / $count}]]]
    }
    lappend text {*}[list_table {20 20 20 20 20} $rows]
    return "[string trimright [join $text \n] \n]\n"
}

# ------------------------------------------------------------------
# Drift at a held code
# ------------------------------------------------------------------

# One dict a process and passive corner, from the sparam crossings: the
# code, least and greatest gain at 4 GHz and their spread, the greatest
# supply change at one temperature (signed, with its temperature), the
# worst ripple and the least in-band gain. A figure that no crossing of
# the group gave is "".
proc crossings::drift {results corners} {
    variable processes
    variable passives
    variable temperatures
    set groups {}
    foreach process $processes {
        foreach res $passives {
            foreach cap $passives {
                set gains {}
                set ripples {}
                set lows {}
                set codes {}
                set by_point [dict create]
                foreach corner $corners {
                    if {[dict get $corner process] ne $process || [dict get $corner res] ne $res
                            || [dict get $corner cap] ne $cap} {
                        continue
                    }
                    set name [dict get $corner name]
                    set gain [figure_at $results sparam gain_4g gain_4g_db $name]
                    if {$gain ne ""} {
                        lappend gains $gain
                        dict set by_point [dict get $corner temp] [dict get $corner vdd] $gain
                    }
                    foreach {list row figure} {ripples ripple ripple_db lows gain_min gain_min_db
                            codes trim_code_sparam trim_code} {
                        set value [figure_at $results sparam $row $figure $name]
                        if {$value ne ""} {
                            lappend $list [expr {$list eq "codes" ? [format %.0f $value] : $value}]
                        }
                    }
                }
                set change ""
                set change_temp ""
                foreach temp $temperatures {
                    if {[dict exists $by_point $temp 1.14] && [dict exists $by_point $temp 1.26]} {
                        set moved [expr {[dict get $by_point $temp 1.26] - [dict get $by_point $temp 1.14]}]
                        if {$change eq "" || abs($moved) > abs($change)} {
                            set change $moved
                            set change_temp $temp
                        }
                    }
                }
                set group [dict create process $process res $res cap $cap \
                    codes [lsort -unique -integer $codes] count [llength $gains] \
                    least "" greatest "" spread "" change $change change_temp $change_temp \
                    ripple "" in_band ""]
                if {[llength $gains]} {
                    set least [tcl::mathfunc::min {*}$gains]
                    set greatest [tcl::mathfunc::max {*}$gains]
                    dict set group least $least
                    dict set group greatest $greatest
                    dict set group spread [expr {$greatest - $least}]
                }
                if {[llength $ripples]} {
                    dict set group ripple [tcl::mathfunc::max {*}$ripples]
                }
                if {[llength $lows]} {
                    dict set group in_band [tcl::mathfunc::min {*}$lows]
                }
                lappend groups $group
            }
        }
    }
    return $groups
}

# Which aims a group misses, as words
proc crossings::aims_missed {group} {
    variable aims
    set missed {}
    foreach key {least greatest spread change ripple} {
        if {[dict get $group $key] eq ""} {
            return [list "not run"]
        }
    }
    if {[dict get $group least] < [dict get $aims gain_low]
            || [dict get $group greatest] > [dict get $aims gain_high]} {
        lappend missed window
    }
    if {[dict get $group spread] > [dict get $aims spread]} {
        lappend missed spread
    }
    if {abs([dict get $group change]) > [dict get $aims supply]} {
        lappend missed supply
    }
    if {[dict get $group ripple] > [dict get $aims ripple]} {
        lappend missed ripple
    }
    return $missed
}

proc crossings::shown {value format} {
    if {$value eq ""} {
        return "not run"
    }
    return [format $format $value]
}

proc crossings::drift_text {results corners} {
    variable aims
    variable temperatures
    set text [title "6. Drift at a held code" =]
    lappend text {*}[wrap "A cascade of two matrices on one code doubles each matrix's drift in dB.\
        The table gives, for each process and passive corner, the sparam bench's figures\
        over its crossings at both supplies and at [words $temperatures] C, all at the\
        code trimmed there: the least and greatest gain at 4 GHz and their spread, the\
        greatest change of the gain at 4 GHz from 1.14 to 1.26 V at one temperature\
        (1.26 V less 1.14 V, with the temperature), the worst ripple and the least S21\
        from 0.5 to 8 GHz. The aims of a single matrix for a cascade of two (TMA2X2\
        design review, H1) are not locked rows: the gain at 4 GHz inside\
        [dict get $aims gain_low] to [dict get $aims gain_high] dB (window) with a spread of\
        [dict get $aims spread] dB or less (spread), a supply change of [dict get $aims supply] dB\
        or less (supply) and a ripple of [dict get $aims ripple] dB or less (ripple). The last\
        column names the aims that a corner misses."] ""
    set rows [list [list Process Resistors Capacitors Code "S21 4 GHz (dB)" "Spread (dB)" \
        "Supply change (dB)" "Ripple (dB)" "In-band least (dB)" "Aims missed"]]
    foreach group [drift $results $corners] {
        dict with group {
            set gain_range [expr {$least eq "" ? "not run" : [format "%.2f to %.2f" $least $greatest]}]
            set supply_change [expr {$change eq "" ? "not run" : [format "%+.2f at %s C" $change $change_temp]}]
            set missed [aims_missed $group]
            lappend rows [list $process $res $cap [join $codes {, }] $gain_range \
                [shown $spread %.2f] $supply_change [shown $ripple %.2f] [shown $in_band %.2f] \
                [expr {[llength $missed] ? [join $missed {, }] : "none"}]]
        }
    }
    lappend text {*}[list_table {8 9 10 6 14 8 14 8 9 14} $rows]
    return $text
}

# "revision ``A``", or "revisions ``A`` (sparam, noise) and ``B``
# (power)" where the benches ran at different revisions
proc crossings::revisions_text {results} {
    set by [dict create]
    dict for {bench result} $results {
        dict lappend by [dict get $result revision] $bench
    }
    if {[dict size $by] == 1} {
        return "revision ``[lindex [dict keys $by] 0]``"
    }
    set parts {}
    dict for {revision list} $by {
        lappend parts "``$revision`` ([join $list {, }])"
    }
    return "revisions [words $parts]"
}

# Words of a paragraph as lines of at most 80 characters
proc crossings::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 80} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

proc crossings::plural {items one many} {
    expr {[llength $items] == 1 ? $one : $many}
}

proc crossings::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc crossings::rst_escape {text} {
    string map {* \\* ` \\` | \\|} $text
}

# Least and greatest of the figures shown in a column
proc crossings::range {results column names} {
    set values {}
    foreach corner $names {
        set cell [cell $results $column $corner]
        if {[lindex $cell 0] eq "value"} {
            lappend values [lindex $cell 1]
        }
    }
    if {![llength $values]} {
        return ""
    }
    set values [lsort -real $values]
    return "[lindex $values 0] to [lindex $values end]"
}

# Codes of the other command benches where they differ from sparam's
proc crossings::other_codes {results corner code} {
    set notes {}
    foreach {bench row} {function trim_code_function noise trim_code_noise model trim_code_model
            power trim_code_power} {
        set other [figure_at $results $bench $row trim_code $corner]
        if {$other eq ""} {
            continue
        }
        set other [format %.0f $other]
        if {$other ne $code} {
            lappend notes "$bench $other"
        }
    }
    if {![llength $notes]} {
        return ""
    }
    return " ([join $notes {, }])"
}

# Runs and documents only some of the benches, with the columns of the
# others left out of the table
proc crossings::select {chosen} {
    variable benches
    variable all_benches
    variable columns
    if {![llength $chosen]} {
        error "-benches takes a comma-separated list of benches"
    }
    foreach bench $chosen {
        if {$bench ni $all_benches} {
            error "unknown bench '$bench', expected one of [join $all_benches {, }]"
        }
    }
    set benches {}
    foreach bench $all_benches {
        if {$bench in $chosen} {
            lappend benches $bench
        }
    }
    set kept {}
    foreach column $columns {
        if {[lindex $column 2] in $benches} {
            lappend kept $column
        }
    }
    set columns $kept
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc crossings::main {arguments} {
    variable folder
    variable document
    variable benches
    set jobs 2
    set doc_only 0
    set config_only 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error "-jobs takes a positive count of parallel runs"
                }
            }
            -benches {
                set arguments [lassign $arguments chosen]
                select [split $chosen ,]
            }
            -doc-only {
                set doc_only 1
            }
            -config-only {
                set config_only 1
            }
            default {
                error "usage: crossings.tcl ?-jobs N? ?-benches a,b? ?-doc-only? ?-config-only?"
            }
        }
    }

    set corners [corners]
    set config [file join $folder crossings.toml]
    set run_file [file join $folder run]
    if {!$doc_only} {
        file mkdir $folder
        ngspice::write_file $config [config_text $corners]
        exec signoff validate $config
        if {$config_only} {
            puts "crossings: wrote $config"
            return
        }

        # The revision is taken before the runs, so that the document
        # written after them does not mark the tree dirty. Each bench
        # keeps its own, since -benches can run some benches again later.
        set revision [exec git describe --always --dirty]
        ngspice::write_file $run_file "revision $revision\njobs $jobs\n"
        foreach bench $benches {
            ngspice::write_file [file join $folder $bench.revision] "$revision\n"
            simulate $config $bench [bench_corners $bench $corners] $jobs
        }
    }
    set run [string trim [ngspice::read_file $run_file]]

    set results [dict create]
    foreach bench $benches {
        dict set results $bench [collect $bench [bench_corners $bench $corners]]
        set own [file join $folder $bench.revision]
        dict set results $bench revision [expr {[file exists $own]
            ? [string trim [ngspice::read_file $own]] : [dict get $run revision]}]
    }
    set problems [complete $results]
    if {[llength $problems]} {
        error "the table leaves rows out:\n[join $problems \n]"
    }
    ngspice::write_file $document [document_text $results $corners $run]
    puts "crossings: wrote $document"
    if {"sparam" in $benches} {
        foreach group [drift $results $corners] {
            dict with group {
                puts [format "crossings: %s, res %s, cap %s, code %s: S21 at 4 GHz %s, spread %s dB, supply change %s dB, ripple %s dB" \
                    $process $res $cap [join $codes {, }] \
                    [expr {$least eq "" ? "not run" : [format "%.2f to %.2f dB" $least $greatest]}] \
                    [shown $spread %.2f] [shown $change %+.2f] [shown $ripple %.2f]]
            }
        }
    }

    # Failed runs are recorded in the table and still fail the target
    set failed 0
    foreach bench $benches {
        set result [dict get $results $bench]
        if {[dict exists $result broken]} {
            puts stderr "crossings: $bench: [dict get $result broken]"
            incr failed [llength [dict get $result corners]]
            continue
        }
        foreach corner [dict get $result corners] {
            if {[dict exists $result printout runs $corner failed]} {
                incr failed
            }
        }
    }
    if {$failed} {
        error "$failed bench runs failed, see $document"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
