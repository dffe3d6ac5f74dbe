# Block benches behind the real-number model, the pnp fit, and the model's own runs in Icarus.
# The caller sets root and sources deck.tcl.

source [file join $root benches spectra.tcl]

set boltzmann 1.380649e-23
set charge 1.602176634e-19
set per_kelvin [expr {$boltzmann / $charge * log(8)}]

# Sequencer timing, from the reset's opening: the phase-A hold, phase B's start, the phase-B hold
set hold_a 9.0e-6
set phase_b 10.0e-6
set hold_b 19.5e-6
set reset_open 4.0e-6
set cds_spacing [expr {$hold_b - $hold_a}]
set conversion 20e-6
# The PGA bench's run that goes on to settle the sense line: 20.5 us past the phase-B hold, 15 of its
# slowest time constant (1.37 us at ss, 1.6 V, 125 C with res and cap high; doc/notes/model_pga_bench.md)
set settled_end 40e-6

# PNP FIT
# V_BE = a + b (ln I + ln q_b) + r I, with q_b = (1 + sqrt(1 + 4 I / I_KF)) / 2, a = -b ln Is and b = n Vt.
# For each knee on a grid (0 for none) the rest is a linear least-squares fit. The knee with the least
# error is kept.
proc solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    for {set row 0} {$row < $size} {incr row} { lappend rows [concat [lindex $matrix $row] [lindex $vector $row]] }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} { set pivot $row }
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $column $column]
        if {$head == 0} { error "pnp fit: singular normal equations" }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / $head}]
            for {set k $column} {$k <= $size} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} { lappend result [expr {[lindex $rows $row $size] / [lindex $rows $row $row]}] }
    return $result
}

proc knee_factor {current knee} {
    if {$knee <= 0} { return 1.0 }
    return [expr {(1.0 + sqrt(1.0 + 4.0 * $current / $knee)) / 2.0}]
}

proc fit_pnp {points temperature} {
    global boltzmann charge
    if {[llength $points] < 5} { error "pnp fit: [llength $points] points cannot fix three parameters and a knee" }
    set best {}
    set knees [list 0]
    for {set step 0} {$step <= 60} {incr step} { lappend knees [expr {1e-5 * 10.0 ** ($step / 20.0)}] }
    foreach knee $knees {
        set normal {{0 0 0} {0 0 0} {0 0 0}}
        set right {0 0 0}
        foreach point $points {
            lassign $point current level
            set basis [list 1.0 [expr {log($current) + log([knee_factor $current $knee])}] $current]
            for {set i 0} {$i < 3} {incr i} {
                lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $level}]
                for {set j 0} {$j < 3} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
                }
            }
        }
        lassign [solve $normal $right] a b r
        set worst 0.0
        foreach point $points {
            lassign $point current level
            set error [expr {$a + $b * (log($current) + log([knee_factor $current $knee])) + $r * $current - $level}]
            if {abs($error) > $worst} { set worst [expr {abs($error)}] }
        }
        if {$best eq {} || $worst < [lindex $best 0]} { set best [list $worst $a $b $r $knee] }
    }
    lassign $best worst a b r knee
    set thermal [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    return [dict create pnp_is [expr {exp(-$a / $b)}] pnp_n [expr {$b / $thermal}] pnp_re $r pnp_ikf $knee fit_uv [expr {1e6 * $worst}]]
}

# NOISE
# Flicker K from S^2 f between 0.1 and 10 Hz (median), white as what is left, per ADC sample.
proc flicker_coefficient {spectrum} {
    set products {}
    foreach point $spectrum {
        lassign $point frequency density
        if {$frequency >= 0.1 && $frequency <= 10.0} { lappend products [expr {$density * $density * $frequency}] }
    }
    if {[llength $products] < 5} { error "noise spectrum has too few points below 10 Hz" }
    set products [lsort -real $products]
    return [lindex $products [expr {[llength $products] / 2}]]
}

proc noise_terms {phase_a phase_b} {
    global per_kelvin
    set spectrum_a [dict get $phase_a spectrum]
    set spectrum_b [dict get $phase_b spectrum]
    if {[llength $spectrum_a] != [llength $spectrum_b]} { error "noise spectra of the two phases differ in length" }
    set flicker [expr {([flicker_coefficient $spectrum_a] + [flicker_coefficient $spectrum_b]) / 2.0}]
    set common {}
    set white {}
    foreach point_a $spectrum_a point_b $spectrum_b {
        lassign $point_a frequency density_a
        set density_b [lindex $point_b 1]
        if {abs([lindex $point_b 0] / $frequency - 1.0) > 1e-6} { error "noise spectra of the two phases are on different frequencies" }
        set power [expr {($density_a * $density_a + $density_b * $density_b) / 2.0}]
        lappend common [list $frequency [expr {sqrt($power)}]]
        set rest [expr {$power - $flicker / $frequency}]
        lappend white [list $frequency [expr {$rest > 0 ? sqrt($rest) : 0.0}]]
    }
    set single [expr {sqrt(2.0 * [integrate $common cds]) / (12.0 * $per_kelvin)}]
    return [dict create noise_white [expr {sqrt([integrate $white cds])}] noise_flicker $flicker single_c $single]
}

# BLOCK BENCHES
# The parameters at each of TEMPERATURES, each temperature's benches in DIRECTORY/t<temperature>, as a dict
# by temperature. The benches run in three stages, each stage's decks side by side: the unit currents,
# capacitances and phase-A noise; then the pnp, the PGA and phase-B noise, which take their currents and
# levels from the first; then the OTA at the PGA's phase-B level. JOBS, decks already written as pairs of
# folder and description, run in the first stage beside them. The zoomed range's terms are measured only
# at the temperatures in ZOOMED and the noise spectra only at those in NOISY; elsewhere those parameters
# are written as unmeasured, and the model refuses to use them. Without a mismatch sample, unit 0 stands
# for every unit (benches/model_units.inc).
proc temperature_folder {directory temperature} {
    return [file join $directory t[string map {- m} $temperature]]
}

proc extract_parameters {directory temperatures {jobs {}} {zoomed {}} {noisy {}}} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set every_unit [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne {}}]
    set unit_names {current_all level_all current_0 level_0}
    if {$every_unit} {
        for {set unit 1} {$unit < 8} {incr unit} { lappend unit_names current_$unit level_$unit }
    }
    foreach temperature $temperatures {
        set zoom($temperature) [expr {$temperature in $zoomed}]
        set spectra($temperature) [expr {$temperature in $noisy}]
    }

    # unit currents into the site in the analog core, the capacitor array, and phase-A noise
    foreach temperature $temperatures {
        set folder [temperature_folder $directory $temperature]
        set common($temperature) [list ".temp $temperature" ".param vdd=$vdd"]
        write_deck [file join $folder units] "cistemp unit currents into site 0 at $temperature C" \
            [concat $common($temperature) [list ".param every_unit=$every_unit"]] {spice/cistemp_core.spice benches/model_units.inc}
        write_deck [file join $folder caps] "cistemp PGA capacitances at $temperature C" $common($temperature) \
            {benches/model_caps.inc}
        write_phase [file join $folder noise_phase_a] 0 0 [list ".temp $temperature"] $spectra($temperature)
        lappend jobs [file join $folder units] "in the unit currents at $temperature C" \
            [file join $folder noise_phase_a] "in phase-A noise at $temperature C" \
            [file join $folder caps] "in the capacitances at $temperature C"
    }
    run_decks $jobs

    set jobs {}
    foreach temperature $temperatures {
        set folder [temperature_folder $directory $temperature]
        set units($temperature) [read_figures [file join $folder units run.log] $unit_names]
        if {!$every_unit} {
            for {set unit 1} {$unit < 8} {incr unit} {
                dict set units($temperature) current_$unit [dict get $units($temperature) current_0]
                dict set units($temperature) level_$unit [dict get $units($temperature) level_0]
            }
        }
        set noise_a($temperature) [read_phase [file join $folder noise_phase_a] $spectra($temperature)]

        # pnp site alone, at 0.8, 0.9, 1, 1.1 and 1.25 times each phase's current
        set currents($temperature) {}
        foreach phase [list [dict get $units($temperature) current_0] [dict get $units($temperature) current_all]] {
            foreach factor {0.8 0.9 1.0 1.1 1.25} { lappend currents($temperature) [expr {$factor * $phase}] }
        }
        set lines $common($temperature)
        set index 0
        foreach current $currents($temperature) {
            incr index
            lappend lines "xsite$index e$index 0 cistemp_site" "isite$index 0 e$index $current"
        }
        lappend lines .control op
        for {set index 1} {$index <= 10} {incr index} { lappend lines "let level_$index = v(e$index)" "print level_$index" }
        lappend lines .endc
        write_deck [file join $folder pnp] "cistemp pnp site at ten emitter currents at $temperature C" $lines {}
        lappend jobs [file join $folder pnp] "in the pnp site at $temperature C"

        # PGA in one conversion, each mode at two phase-B currents. Zoomed, they give 57 and 62 mV steps,
        # so that OUT stays in its span at any temperature.
        set thermal [expr {$::boltzmann * ($temperature + 273.15) / $::charge}]
        set ratio [expr {[dict get $units($temperature) current_all] / [dict get $units($temperature) current_0]}]
        set fractions(0) {1.0 0.8}
        set fractions(1) [lmap step {0.057 0.062} {expr {$ratio * exp(-$step / $thermal)}}]
        # The wide run of one unit, as the channel runs, goes on to settle the sense line.
        foreach mode [expr {$zoom($temperature) ? {0 1} : {0}}] {
            foreach fraction $fractions($mode) index {0 1} {
                set stop [expr {$mode == 0 && $index == 0 ? $::settled_end : $::conversion}]
                write_deck [file join $folder pga_m${mode}_$index] "cistemp PGA at $temperature C, mode $mode, phase-B current $fraction units" \
                    [concat $common($temperature) [list ".param mode=$mode fraction=$fraction current_unit=[dict get $units($temperature) current_0] t_stop=$stop"]] \
                    {spice/cistemp_core.spice benches/model_pga.inc}
                lappend jobs [file join $folder pga_m${mode}_$index] "in the PGA at $temperature C, mode $mode, step $index"
            }
        }
        write_phase [file join $folder noise_phase_b] 1 [dict get $noise_a($temperature) sense_v] [list ".temp $temperature"] \
            $spectra($temperature)
        lappend jobs [file join $folder noise_phase_b] "in phase-B noise at $temperature C"
    }
    run_decks $jobs

    set jobs {}
    foreach temperature $temperatures {
        set folder [temperature_folder $directory $temperature]
        foreach mode [expr {$zoom($temperature) ? {0 1} : {0}}] {
            foreach index {0 1} {
                set pga($temperature,$mode,$index) [read_figures [file join $folder pga_m${mode}_$index run.log] \
                    {vout_a vout_b sense_a sense_b sense_end vref_b offset_b}]
            }
        }
        # OTA gain with OUT at the phase-B level of the wide step
        set level [expr {[dict get $pga($temperature,0,0) vout_b] - 0.35}]
        write_deck [file join $folder ota] "cistemp PGA OTA open-loop gain at the phase-B level at $temperature C" \
            [concat $common($temperature) [list ".param level=$level"]] {benches/model_ota.inc}
        lappend jobs [file join $folder ota] "in the OTA at $temperature C"
    }
    run_decks $jobs

    set result [dict create]
    foreach temperature $temperatures {
        set folder [temperature_folder $directory $temperature]
        set levels [read_figures [file join $folder pnp run.log] [lmap index {1 2 3 4 5 6 7 8 9 10} {string cat level_ $index}]]
        set points {}
        set index 0
        foreach current $currents($temperature) {
            incr index
            lappend points [list $current [dict get $levels level_$index]]
        }
        set caps [read_figures [file join $folder caps run.log] {c1 c2_fixed c2_switched c_offset c_vg c_vg_zoom}]
        set ota [read_figures [file join $folder ota run.log] {ota_gain out_level}]
        set noise_b [read_phase [file join $folder noise_phase_b] $spectra($temperature)]
        array unset runs
        foreach mode [expr {$zoom($temperature) ? {0 1} : {0}}] {
            foreach index {0 1} { set runs($mode,$index) $pga($temperature,$mode,$index) }
        }
        dict set result $temperature [combine_parameters $temperature $units($temperature) $points $caps $ota \
            $noise_a($temperature) $noise_b [array get runs]]
    }
    return $result
}

# The model's parameters at one temperature from its block benches' figures. RUNS holds the PGA runs by
# mode,index, the zoomed range's (mode 1) where they were run. The noise terms are taken where the phases
# hold spectra. A term that was not measured is "unmeasured".
proc combine_parameters {temperature units points caps ota noise_a noise_b runs} {
    global hold_a phase_b hold_b reset_open
    array set pga $runs
    set parameters [dict create temperature_c $temperature]
    set total 0.0
    set level 0.0
    for {set unit 0} {$unit < 8} {incr unit} {
        dict set parameters unit_current_$unit [dict get $units current_$unit]
        set total [expr {$total + [dict get $units current_$unit]}]
        set level [expr {$level + [dict get $units level_$unit] / 8.0}]
    }
    dict set parameters unit_level $level
    dict set parameters unit_slope [expr {($total - [dict get $units current_all]) / ($total * ([dict get $units level_all] - $level))}]
    dict set parameters unit_ratio [expr {[dict get $units current_all] / [dict get $units current_0]}]
    set parameters [dict merge $parameters [fit_pnp $points $temperature] $caps]
    dict set parameters ota_gain [dict get $ota ota_gain]

    # noise spectra and the virtual ground's leakage, each phase
    if {[dict exists $noise_a spectrum]} {
        set parameters [dict merge $parameters [noise_terms $noise_a $noise_b]]
    } else {
        dict set parameters noise_white unmeasured
        dict set parameters noise_flicker unmeasured
    }
    dict set parameters leakage_a [expr {1e-12 * [dict get $noise_a leakage_pa]}]
    dict set parameters leakage_b [expr {1e-12 * [dict get $noise_b leakage_pa]}]

    # The sense line's unsettled part of the phase-B step at the hold, from the wide run of one unit
    set settled [dict get $pga(0,0) sense_end]
    dict set parameters sense_residue [expr {([dict get $pga(0,0) sense_b] - $settled) / ([dict get $pga(0,0) sense_a] - $settled)}]

    # PGA terms: the static gain with the OTA's finite gain, then what the transient adds
    set gain [dict get $parameters ota_gain]
    foreach name {offset_level residue_zoom injection_zoom reset_zoom} { dict set parameters $name unmeasured }
    if {[info exists pga(1,0)]} { dict set parameters offset_level [dict get $pga(1,0) offset_b] }
    foreach mode {0 1} name {wide zoom} {
        if {![info exists pga($mode,0)]} continue
        set feedback [expr {[dict get $parameters c2_fixed] + ($mode ? 0.0 : [dict get $parameters c2_switched])}]
        set c_vg [dict get $parameters [expr {$mode ? "c_vg_zoom" : "c_vg"}]]
        set loop [expr {1.0 / (1.0 + $c_vg / ($gain * $feedback))}]
        set static [expr {[dict get $parameters c1] / $feedback * $loop}]
        set offset [expr {$mode ? [dict get $parameters c_offset] / $feedback * $loop * [dict get $parameters offset_level] : 0.0}]
        set leak_ab [expr {([dict get $parameters leakage_a] * ($phase_b - $hold_a) + [dict get $parameters leakage_b] * ($hold_b - $phase_b)) / $feedback}]
        foreach index {0 1} {
            set reading($index) [expr {[dict get $pga($mode,$index) vout_b] - [dict get $pga($mode,$index) vout_a]}]
            set sensed($index) [expr {[dict get $pga($mode,$index) sense_a] - [dict get $pga($mode,$index) sense_b]}]
        }
        if {abs($sensed(1) - $sensed(0)) < 1e-3} { error "PGA bench, mode $mode: the two steps are too close" }
        set slope [expr {($reading(1) - $reading(0)) / ($sensed(1) - $sensed(0))}]
        dict set parameters residue_$name [expr {$slope / $static - 1.0}]
        dict set parameters injection_$name [expr {$reading(0) - $slope * $sensed(0) + $offset - $leak_ab}]
        dict set parameters reset_$name [expr {[dict get $pga($mode,0) vout_a] - [dict get $parameters leakage_a] * ($hold_a - $reset_open) / $feedback}]
        dict set parameters gain_$name $static
    }
    return $parameters
}

set parameter_names {temperature_c pnp_is pnp_n pnp_re pnp_ikf
    unit_current_0 unit_current_1 unit_current_2 unit_current_3 unit_current_4 unit_current_5 unit_current_6 unit_current_7
    unit_level unit_slope c1 c2_fixed c2_switched c_offset c_vg c_vg_zoom ota_gain residue_wide residue_zoom sense_residue
    injection_wide injection_zoom reset_wide reset_zoom offset_level leakage_a leakage_b noise_white noise_flicker}

proc write_parameters {path parameters} {
    global parameter_names
    set file [open $path w]
    foreach name $parameter_names {
        set value [dict get $parameters $name]
        puts $file [expr {$value eq "unmeasured" ? "$name unmeasured" : [format "%s %.12g" $name $value]}]
    }
    close $file
}

# MODEL RUNS
proc compile_model {directory} {
    global root
    set simulation [file join $directory model.vvp]
    set sources [lmap path {rtl/cistemp_seq.sv model/cistemp_model.sv tb/cistemp_model_tb.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $simulation {*}$sources 2>@1} message]} { fail "iverilog: $message" }
    return $simulation
}

# Writes RECORD with CONVERSIONS conversions in MODE, after two that settle the pointers' start.
proc run_model {simulation parameters record mode conversions options} {
    file delete $record
    set status [catch {exec vvp -n $simulation +params=$parameters +record=$record +mode=$mode \
        +conversions=$conversions +skip=2 {*}$options 2>@1} message]
    if {$status || [regexp -nocase {fatal|error} $message]} { fail "model run: $message" }
    if {![file exists $record]} { fail "model run wrote no record $record" }
}

# Rms of the rotation averages, in C, from a record of whole rotations.
proc rotation_noise {conversions rotations} {
    if {[llength $conversions] != 8 * $rotations} { error "noise record holds [llength $conversions] conversions, not [expr {8 * $rotations}]" }
    set readings {}
    for {set rotation 0} {$rotation < $rotations} {incr rotation} {
        set group [lrange $conversions [expr {8 * $rotation}] [expr {8 * $rotation + 7}]]
        set pointers [lsort -integer [lmap conversion $group {dict get $conversion pointer}]]
        if {$pointers ne {0 1 2 3 4 5 6 7}} { error "rotation $rotation: pointers {$pointers} are not one whole rotation" }
        set sum 0.0
        foreach conversion $group { set sum [expr {$sum + [cistemp::post::reading $conversion]}] }
        lappend readings [cistemp::post::temperature [dict get [lindex $group 0] mode] [expr {$sum / 8.0}]]
    }
    set mean [expr {[tcl::mathop::+ {*}$readings] / $rotations}]
    set variance 0.0
    foreach reading $readings { set variance [expr {$variance + ($reading - $mean) ** 2}] }
    return [expr {sqrt($variance / ($rotations - 1))}]
}
