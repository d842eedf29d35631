# Block characterisation for the model

package require math::linearalgebra
source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

namespace eval characterize {
    # AC points, G at 1 MHz and the capacitances near the corner
    variable gainHz 1e6
    variable capacitanceHz 10e6

    # DC sweeps of v_d and the windows of their fits
    variable sweepStep 0.01
    variable outputSpan 0.3
    variable outputWindow 0.2
    variable inputSpan 0.8
    variable inputWindow 0.2

    variable codes {0 1 16 31}

    # Checks
    variable slopeTolerance 0.03
    variable tailFraction 0.5
    # The drawn bank's top bit gives about 15 fF a unit against 12.7 fF for
    # the lower bits, which puts code 16 about 0.8 of a step off the line.
    variable lineSteps 1.5

    # A wake bench prints this or more when the filter never woke within its run
    variable neverUs 1000

    # Simulator, replaceable for tests
    variable ngspice {ngspice -b}
    variable osdiModels {psp103 psp103_nqs r3_cmc mosvar}

    variable parameterNames {
        gm1 gm2 gm3 gmq
        imax1 imax2 imax3 imaxq
        cubic1 cubic2 cubic3 cubicq
        quintic1 quintic2 quintic3 quinticq
        gnode1 gnode2
        gcubic1 gcubic2
        cfixed1 cunit1 cpar1
        cfixed2 cunit2 cpar2
        vos1_sigma
        wake_s
    }

    # Port pairs held or driven in the block deck
    variable ports {
        ina {ina_p ina_n}
        inb {inb_p inb_n}
        out {outp outn}
        bank {bank_p bank_n}
        cq {cq_p cq_n}
    }
}

# Sign convention

# Every port pair is held by sources vPORT_p and vPORT_n whose + node is the
# port, and ngspice's i(v) runs from the + node through the source. So i(v)
# is the current that the block pushes into the port, and the differential
# current delivered is i_d = (i_p - i_n) / 2. A transconductor's G is then
# the delivered i_d at its output over v_d at its input, positive for the
# transconductor's own gain whatever the filter's crossed wiring does with
# it. A port's admittance is the current it draws, -i_d / v_d.
proc characterize::delivered {currentP currentN} {
    return [expr {($currentP - $currentN) / 2.0}]
}

proc characterize::delivered_complex {currentP currentN} {
    lassign $currentP realP imagP
    lassign $currentN realN imagN
    return [list [delivered $realP $realN] [delivered $imagP $imagN]]
}

# Tables

# Grid of a DC sweep of v_d, symmetric about zero
proc characterize::sweep_grid {span} {
    variable sweepStep
    set count [expr {int(round(2.0 * $span / $sweepStep))}]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {-$span + $i * $sweepStep}]
    }
    return $grid
}

proc characterize::ac_grid {} {
    variable gainHz
    variable capacitanceHz
    return [list $gainHz $capacitanceHz]
}

# Read one wrdata table: its scale, then each vector, complex ones as {re im}
proc characterize::read_table {path scale vectors grid {complex 0}} {
    if {![file exists $path]} {
        error "characterize: ngspice wrote no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check the header
    set expected [list $scale]
    foreach vector $vectors {
        lappend expected $vector
        if {$complex} {
            lappend expected $vector
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "characterize: $path line 1: expected the header '$expected', found '$header'"
    }

    # Read each row
    set scaleValues {}
    set columns [lrepeat [llength $vectors] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "characterize: $path line $number: expected [llength $expected] numbers, found '[string trim $line]'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || ![finite $field]} {
                error "characterize: $path line $number: '$field' is not a finite number"
            }
        }
        lappend scaleValues [lindex $fields 0]
        set values [lrange $fields 1 end]
        for {set k 0} {$k < [llength $vectors]} {incr k} {
            if {$complex} {
                set value [lrange $values [expr {2 * $k}] [expr {2 * $k + 1}]]
            } else {
                set value [lindex $values $k]
            }
            lset columns $k [list {*}[lindex $columns $k] $value]
        }
    }

    # Check the scale against the grid of the run
    if {[llength $scaleValues] != [llength $grid]} {
        error "characterize: $path holds [llength $scaleValues] points, expected [llength $grid]"
    }
    set size [tcl::mathfunc::max {*}[lmap point $grid {expr {abs($point)}}]]
    foreach value $scaleValues point $grid {
        if {abs($value - $point) > 1e-6 * $size} {
            error "characterize: $path has $scale $value where the run has $point"
        }
    }

    set table [dict create path $path scale $scaleValues]
    foreach vector $vectors column $columns {
        dict set table $vector $column
    }
    return $table
}

# Read a whole input file or stop with its name
proc characterize::read_text {path what} {
    if {![file readable $path]} {
        error "characterize: cannot read $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc characterize::finite {value} {
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc characterize::read_ac {path ports} {
    set vectors {}
    foreach port $ports {
        lappend vectors "i(v${port}_p)" "i(v${port}_n)"
    }
    return [read_table $path frequency $vectors [ac_grid] 1]
}

proc characterize::read_dc {path span} {
    return [read_table $path v-sweep {i(vout_p) i(vout_n)} [sweep_grid $span]]
}

# Delivered differential current of a port at one AC point
proc characterize::ac_current {table port hz} {
    set index -1
    foreach point [dict get $table scale] {
        incr index
        if {abs($point - $hz) <= 1e-6 * $hz} break
    }
    if {abs([lindex [dict get $table scale] $index] - $hz) > 1e-6 * $hz} {
        error "characterize: [dict get $table path] has no point at $hz Hz"
    }
    return [delivered_complex [lindex [dict get $table "i(v${port}_p)"] $index] \
        [lindex [dict get $table "i(v${port}_n)"] $index]]
}

proc characterize::dc_currents {table} {
    return [lmap currentP [dict get $table i(vout_p)] currentN [dict get $table i(vout_n)] {
        delivered $currentP $currentN
    }]
}

# Small-signal figures

# G of the transconductor driven in the table, from the real part at 1 MHz
proc characterize::transconductance {table} {
    variable gainHz
    set gain [lindex [ac_current $table out $gainHz] 0]
    if {$gain <= 0} {
        error [format "characterize: [dict get $table path] gives G = %.4g S, not positive, so the output current runs against the input (a swapped sign)" $gain]
    }
    return $gain
}

# Differential capacitance of a port from its admittance near 10 MHz
proc characterize::capacitance {table port} {
    variable capacitanceHz
    set susceptance [expr {-[lindex [ac_current $table $port $capacitanceHz] 1]}]
    return [expr {$susceptance / (2.0 * acos(-1) * $capacitanceHz)}]
}

proc characterize::conductance {table port hz} {
    return [expr {-[lindex [ac_current $table $port $hz] 0]}]
}

# Fits

# Least squares of y on the given powers of x
# x is scaled to the largest point first, to keep the design matrix well
# conditioned when the powers reach v^5.
proc characterize::fit_powers {xs ys powers} {
    set scale [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    if {$scale == 0 || [llength $xs] < [llength $powers]} {
        error "characterize: too few points for a fit on the powers $powers"
    }

    set design [lmap x $xs {
        set u [expr {double($x) / $scale}]
        lmap power $powers {expr {$u ** $power}}
    }]

    # Project onto a lone power
    # math::linearalgebra takes a one-column matrix for a vector.
    if {[llength $powers] == 1} {
        set norm [math::linearalgebra::dotproduct $design $design]
        set coefficients [list [expr {[math::linearalgebra::dotproduct $design $ys] / $norm}]]
    } else {
        # Solve through the singular values, which show a fit that is singular
        lassign [math::linearalgebra::determineSVD $design] left singular right
        if {[tcl::mathfunc::min {*}$singular] <= 1e-12 * [tcl::mathfunc::max {*}$singular]} {
            error "characterize: the fit on the powers $powers is singular"
        }
        set projected [math::linearalgebra::matmul [math::linearalgebra::transpose $left] $ys]
        set weights [lmap value $projected sigma $singular {expr {$value / $sigma}}]
        set coefficients [math::linearalgebra::matmul $right $weights]
    }

    return [lmap coefficient $coefficients power $powers {
        expr {$coefficient / double($scale) ** $power}
    }]
}

# Fit the odd part of a curve on a symmetric grid, over 0 < v <= window
proc characterize::fit_odd {grid values window powers} {
    set last [expr {[llength $grid] - 1}]
    set xs {}
    set ys {}
    for {set i 0} {$i <= $last} {incr i} {
        set v [lindex $grid $i]
        if {$v > 1e-12 && $v <= $window * (1 + 1e-9)} {
            lappend xs $v
            lappend ys [expr {([lindex $values $i] - [lindex $values [expr {$last - $i}]]) / 2.0}]
        }
    }
    return [fit_powers $xs $ys $powers]
}

# Straight line through capacitance against code, within lineSteps code
# steps at every code
proc characterize::fit_line {codes capacitances what} {
    variable lineSteps
    lassign [fit_powers $codes $capacitances {0 1}] offset slope
    if {$slope <= 0} {
        error [format "characterize: the %s does not rise with code (%.4g F a code)" $what $slope]
    }
    set worst 0.0
    foreach code $codes capacitance $capacitances {
        set worst [expr {max($worst, abs($capacitance - $offset - $slope * $code))}]
    }
    if {$worst > $lineSteps * $slope} {
        error [format "characterize: the %s at codes %s lies off a line by %.3g F, more than %g steps of %.3g F" \
            $what $codes $worst $lineSteps $slope]
    }
    return [dict create offset $offset slope $slope residual $worst]
}

# Large-signal figures

# Tail limit, cubic and fifth-order terms and DC slope of one transconductor
# f is normalised to the fitted slope at zero rather than to the AC G, so a
# small DC-to-AC difference does not leak into the higher terms.
proc characterize::large_signal {table gain} {
    variable inputSpan
    variable inputWindow
    variable slopeTolerance
    variable tailFraction
    set path [dict get $table path]
    set grid [dict get $table scale]
    set currents [dc_currents $table]

    # Fit i_d = a v + b v^3 + c v^5 on the odd part
    lassign [fit_odd $grid $currents $inputWindow {1 3 5}] slope third fifth
    if {$slope * $gain <= 0} {
        error [format "characterize: %s gives a DC slope of %.4g S at zero against an AC G of %.4g S, of opposite sign" \
            $path $slope $gain]
    }
    if {abs($slope / $gain - 1.0) > $slopeTolerance} {
        error [format "characterize: %s gives a DC slope of %.4g S at zero, which differs from the AC G of %.4g S by more than %g%%" \
            $path $slope $gain [expr {100 * $slopeTolerance}]]
    }

    # Check that both ends reach the tail limit
    set last [expr {[llength $grid] - 1}]
    foreach {a b} [list 0 1 [expr {$last - 1}] $last] {
        set endSlope [expr {([lindex $currents $b] - [lindex $currents $a]) / ([lindex $grid $b] - [lindex $grid $a])}]
        if {abs($endSlope) > $tailFraction * abs($slope)} {
            error [format "characterize: %s still rises at %g V (%.3g S), so the sweep does not reach the tail limit" \
                $path [lindex $grid $b] $endSlope]
        }
    }

    set imax [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]
    return [dict create imax $imax cubic [expr {$third / $slope}] quintic [expr {$fifth / $slope}] slope $slope]
}

# Node current g(V) = gnode V + gcubic V^3, the current the integrator draws
# from its held outputs
proc characterize::node_current {table} {
    variable outputWindow
    set drawn [lmap current [dc_currents $table] {expr {-$current}}]
    lassign [fit_odd [dict get $table scale] $drawn $outputWindow {1 3}] linear cubic
    return [dict create gnode $linear gcubic $cubic]
}

# Node capacitances

# Differential node terms from the block capacitances
# V2 carries integrator 2's own node, the inb inputs of both integrators and
# the next stage's ina. V1 carries integrator 1's node, the second bank, the
# Q capacitor and integrator 2's ina.
proc characterize::node_capacitances {integrator bank inputA inputB capacitorQ} {
    set c0 [dict get $integrator offset]
    set unit [dict get $integrator slope]
    set bankFixed [dict get $bank offset]
    set bankUnit [dict get $bank slope]
    return [dict create \
        cfixed1 [expr {2.0 * $bankFixed}] \
        cunit1 [expr {$unit + $bankUnit}] \
        cpar1 [expr {$c0 - $bankFixed + $capacitorQ + $inputA}] \
        cfixed2 $bankFixed \
        cunit2 $unit \
        cpar2 [expr {$c0 - $bankFixed + 2.0 * $inputB + $inputA}]]
}

# Offset

# DC gain of the model's own equations
proc characterize::dc_gain {parameters} {
    foreach name {gm1 gm2 gm3 gmq gnode1 gnode2} {
        set $name [dict get $parameters $name]
    }
    return [expr {$gm1 * $gm3 / ($gm2 * $gm3 + $gnode1 * ($gmq + $gnode2))}]
}

proc characterize::input_offset {outputSigmaMv parameters} {
    if {![string is double -strict $outputSigmaMv] || $outputSigmaMv < 0} {
        error "characterize: the output offset sigma '$outputSigmaMv' mV is not a figure"
    }
    return [expr {1e-3 * $outputSigmaMv / [dc_gain $parameters]}]
}

# Analysis of the block runs

proc characterize::table_path {dir name} {
    return [file join $dir $name.txt]
}

# Every parameter but the offset, from the tables of one block run
proc characterize::analyse_blocks {dir} {
    variable gainHz
    variable codes
    variable outputSpan
    variable inputSpan

    # Read G and the input capacitances
    set acA [read_ac [table_path $dir ac_ina] {out ina}]
    set acB [read_ac [table_path $dir ac_inb] {out inb}]
    set gainA [transconductance $acA]
    set gainB [transconductance $acB]
    set inputA [capacitance $acA ina]
    set inputB [capacitance $acB inb]

    # Fit the large-signal curves
    set curveA [large_signal [read_dc [table_path $dir dc_ina] $inputSpan] $gainA]
    set curveB [large_signal [read_dc [table_path $dir dc_inb] $inputSpan] $gainB]

    # Fit the node current
    set node [node_current [read_dc [table_path $dir dc_out] $outputSpan]]

    # Read the capacitances at each code
    set outputs {}
    set banks {}
    foreach code $codes {
        set table [read_ac [table_path $dir ac_code$code] {out bank cq}]
        lappend outputs [capacitance $table out]
        lappend banks [capacitance $table bank]
        if {$code == [lindex $codes 0]} {
            set capacitorQ [capacitance $table cq]
            set outputConductance [conductance $table out $gainHz]
        }
    }
    set integrator [fit_line $codes $outputs "integrator's output capacitance"]
    set bank [fit_line $codes $banks "trim bank's capacitance"]
    if {$capacitorQ <= 0 || $inputA <= 0 || $inputB <= 0} {
        error [format "characterize: %s gives a capacitance that is not positive (Cq %.4g F, ina %.4g F, inb %.4g F)" \
            $dir $capacitorQ $inputA $inputB]
    }

    set parameters [dict create \
        gm1 $gainA gm2 $gainB gm3 $gainA gmq $gainB \
        imax1 [dict get $curveA imax] imax2 [dict get $curveB imax] \
        imax3 [dict get $curveA imax] imaxq [dict get $curveB imax] \
        cubic1 [dict get $curveA cubic] cubic2 [dict get $curveB cubic] \
        cubic3 [dict get $curveA cubic] cubicq [dict get $curveB cubic] \
        quintic1 [dict get $curveA quintic] quintic2 [dict get $curveB quintic] \
        quintic3 [dict get $curveA quintic] quinticq [dict get $curveB quintic] \
        gnode1 [dict get $node gnode] gnode2 [dict get $node gnode] \
        gcubic1 [dict get $node gcubic] gcubic2 [dict get $node gcubic]]
    set parameters [dict merge $parameters [node_capacitances $integrator $bank $inputA $inputB $capacitorQ]]

    set details [dict create slope_ina [dict get $curveA slope] slope_inb [dict get $curveB slope] \
        output_conductance $outputConductance \
        integrator_c0 [dict get $integrator offset] integrator_unit [dict get $integrator slope] \
        bank_fixed [dict get $bank offset] bank_unit [dict get $bank slope] \
        input_a $inputA input_b $inputB capacitor_q $capacitorQ]
    return [dict create parameters $parameters details $details]
}

# Parameter file

proc characterize::check_parameters {parameters what} {
    variable parameterNames
    foreach name $parameterNames {
        if {![dict exists $parameters $name]} {
            error "characterize: $what has no $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || ![finite $value]} {
            error "characterize: $what gives $name = '$value', not a finite number"
        }
    }
    dict for {name value} $parameters {
        if {$name ni $parameterNames} {
            error "characterize: $what has an unknown parameter $name"
        }
    }
}

proc characterize::write_parameters {path parameters conditions} {
    variable parameterNames
    check_parameters $parameters "the parameters for $path"
    set lines [list "# Biquad model parameters"]
    foreach {key label unit} {corner corner "" process process "" vdd supply " V" temp temperature " C" netlist netlist ""} {
        lappend lines "# $label [dict get $conditions $key]$unit"
    }
    foreach name $parameterNames {
        lappend lines [format "%s %.10g" $name [dict get $parameters $name]]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc characterize::read_parameters {path} {
    variable parameterNames
    set lines [split [read_text $path "the parameter file"] \n]

    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "characterize: $path line $number: expected 'name value', found '$line'"
        }
        lassign $fields name value
        if {$name ni $parameterNames} {
            error "characterize: $path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "characterize: $path line $number: $name is given twice"
        }
        if {![string is double -strict $value] || ![finite $value]} {
            error "characterize: $path line $number: $name = '$value' is not a finite number"
        }
        dict set parameters $name $value
    }
    check_parameters $parameters $path
    return $parameters
}

# Inputs

# Process, supply, temperature and vcm of a run's header
proc characterize::read_conditions {header} {
    set text [read_text $header "the header"]

    set conditions [dict create]
    if {[regexp -nocase -line {^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+?)(_mismatch)?\s*$} $text -> process]} {
        dict set conditions process $process
    }
    if {[regexp -nocase -line {^\s*\.temp\s+(\S+)\s*$} $text -> temp]} {
        dict set conditions temp $temp
    }
    foreach name {vdd vcm} {
        if {[regexp -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            dict set conditions $name $value
        }
    }
    foreach {key what} {process "the lv MOS corner" temp .temp vdd "the vdd parameter" vcm "the vcm parameter"} {
        if {![dict exists $conditions $key]} {
            error "characterize: $header gives no $what"
        }
    }
    foreach key {temp vdd vcm} {
        if {![string is double -strict [dict get $conditions $key]]} {
            error "characterize: $header gives $key = '[dict get $conditions $key]', not a number"
        }
    }
    return $conditions
}

# Model and size of the filter's Q capacitor, as its instance xcq1p gives them
proc characterize::q_capacitor {path} {
    set text [read_text $path "the filter level"]

    # Join continuation lines, then drop comments
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq "xcq1p"} {
            if {[llength $words] < 4} {
                error "characterize: $path gives xcq1p without a model ('$line')"
            }
            return [lrange $words 3 end]
        }
    }
    error "characterize: $path has no instance xcq1p"
}

# Block deck

proc characterize::port_lines {port} {
    variable ports
    lassign [dict get $ports $port] nodeP nodeN
    return [list \
        "vdrive_$port drive_$port 0 dc 0 ac 0" \
        "e${port}_p x${port}_p 0 drive_$port 0 0.5" \
        "e${port}_n x${port}_n 0 drive_$port 0 -0.5" \
        "v${port}_p $nodeP x${port}_p dc {vcm}" \
        "v${port}_n $nodeN x${port}_n dc {vcm}"]
}

proc characterize::ac_lines {path drives vectors} {
    variable gainHz
    variable capacitanceHz
    set lines {}
    foreach drive $drives {
        lappend lines "alter @vdrive_$drive\[acmag\]=1"
    }
    lappend lines "ac dec 1 $gainHz $capacitanceHz" "wrdata $path $vectors"
    foreach drive $drives {
        lappend lines "alter @vdrive_$drive\[acmag\]=0"
    }
    return $lines
}

proc characterize::current_vectors {ports} {
    return [join [lmap port $ports {string cat "i(v${port}_p) i(v${port}_n)"}]]
}

proc characterize::write_deck {path header netlist capacitorQ dir} {
    variable sweepStep
    variable outputSpan
    variable inputSpan
    variable codes

    set lines [list "* Integrator, trim bank and Q capacitor for the model" \
        ".include $header" ".include $netlist" ".param code=0" ""]

    # Write the supply, reference and code
    lappend lines "* Supply, reference and code" "vsup vdd 0 dc {vdd}" "vref vcm 0 dc {vcm}"
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "vt$bit t$bit 0 dc {vdd*(floor(code/$weight)-2*floor(code/[expr {2 * $weight}]))}"
    }

    # Hold every port pair
    lappend lines "" "* Ports held at vcm, each pair driven differentially by one source"
    foreach port {ina inb out bank cq} {
        lappend lines {*}[port_lines $port]
    }

    # Place the blocks
    lappend lines "" "* Integrator with its own bias, common-mode loop closed" \
        "xbias vbn vbp pdb 0 vdd 0 bias" \
        "xint ina_p ina_n inb_p inb_n outp outn vcm vbn vbp cmc cmc t0 t1 t2 t3 t4 vdd 0 integrator" \
        "" "* Trim bank alone" "xbank bank_p bank_n t0 t1 t2 t3 t4 vdd 0 trim_bank" \
        "" "* Q capacitor pair as in the filter" \
        "xcq_p cq_p 0 $capacitorQ" "xcq_n cq_n 0 $capacitorQ"

    # Write the analyses
    set control [list .control "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]
    lappend control {*}[ac_lines [table_path $dir ac_ina] ina [current_vectors {out ina}]]
    lappend control {*}[ac_lines [table_path $dir ac_inb] inb [current_vectors {out inb}]]
    foreach {port span} [list ina $inputSpan inb $inputSpan out $outputSpan] {
        lappend control "dc vdrive_$port -$span $span $sweepStep" \
            "wrdata [table_path $dir dc_$port] [current_vectors out]"
    }
    foreach code $codes {
        lappend control "alterparam code=$code" reset
        lappend control {*}[ac_lines [table_path $dir ac_code$code] {out bank cq} [current_vectors {out bank cq}]]
    }
    lappend control .endc

    set channel [open $path w]
    puts $channel [join [list {*}$lines "" {*}$control .end] \n]
    close $channel
    return $path
}

# ngspice

proc characterize::write_spiceinit {dir} {
    variable osdiModels
    if {![info exists ::env(PDK_ROOT)]} {
        error "characterize: PDK_ROOT is not set, so the kit's compact models cannot be loaded"
    }
    set lines {"set num_threads=1"}
    foreach model $osdiModels {
        set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file readable $library]} {
            error "characterize: cannot read the kit's model $library"
        }
        lappend lines "osdi $library"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

proc characterize::spice_errors {text} {
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such vector|unknown subckt|could not find|unable to open|no convergence|iteration limit|^too (few|many) parameters} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# Run a deck in batch with the work folder's start-up file
# Error lines that match tolerated, if given, do not fail the run.
proc characterize::run_spice {deck {tolerated ""}} {
    variable ngspice
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set errorLog [file rootname $deck].err

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $dir
    try {
        set status [catch {exec {*}$ngspice $deck > $log 2> $errorLog} message]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }

    set text ""
    foreach file [list $log $errorLog] {
        if {[file readable $file]} {
            set channel [open $file]
            append text [read $channel] \n
            close $channel
        }
    }
    set errors [spice_errors $text]
    if {$tolerated ne ""} {
        set errors [lsearch -all -inline -not -regexp $errors $tolerated]
    }
    if {[llength $errors]} {
        error "characterize: ngspice failed on $deck: [lindex $errors 0] (see $log)"
    }
    if {$status} {
        error "characterize: ngspice did not finish $deck: $message (see $log)"
    }
}

# Offset of the filter

# Options of the mismatch tool for the filter
# The drawn integrator's schematic lets the ranking name schematic devices,
# as `make ranking` does, rather than extracted fingers.
proc characterize::offset_options {header netlist root dir top} {
    return [dict create kit "" header $header \
        netlists [list $netlist [file join $root spice biquad.spice]] tops [list $top] \
        output {outp outn} input vmm_drive dir $dir check 0 samples 0 \
        drawn [list integrator [file join $root build netlist integrator.spice]]]
}

proc characterize::output_offset {header netlist root dir} {
    # Load the mismatch tool at global level, where its names resolve
    uplevel #0 [list source [file join $root mismatch mismatch.tcl]]
    file mkdir $dir
    set options [offset_options $header $netlist $root $dir \
        [::mismatch::writeFilterTop [file join $dir filter_top.spice] $root]]

    # Restore SPICE_USERINIT_DIR afterwards, because the tool sets it for the
    # whole process
    set saved [array get ::env SPICE_USERINIT_DIR]
    try {
        set result [::mismatch::analyse $options]
    } finally {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    return [dict get $result estimate_mv]
}

# Wake from power-down

# Deck of the wake bench at the run's corner
# The bench's own title line is replaced, and its includes, relative to the
# project's root, are made absolute so that the deck runs from any folder.
proc characterize::write_wake_deck {path header netlist root source} {
    set lines [split [string trimright [read_text $source "the wake bench"]] \n]
    if {[llength $lines] < 2} {
        error "characterize: the wake bench $source holds no more than a title"
    }
    set body {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp -nocase {^\s*\.(include|inc|lib)\M} $line -> card]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != ([string equal -nocase $card lib] ? 3 : 2)} {
                error "characterize: $source line $number: cannot read the card '[string trim $line]'"
            }
            set file [string trim [lindex $words 1] {"'}]
            if {[file pathtype $file] eq "relative"} {
                set file [file join $root $file]
            }
            if {![file readable $file]} {
                error "characterize: $source line $number includes $file, which cannot be read"
            }
            set line [join [lreplace $words 1 1 $file]]
        }
        lappend body $line
    }
    set channel [open $path w]
    puts $channel [join [list "* Wake bench at the run's corner" ".include $header" ".include $netlist" {*}$body] \n]
    close $channel
    return $path
}

# Wake time in seconds from the one `wake_us = N` line of a wake run
proc characterize::read_wake {text what} {
    variable neverUs
    set values [lmap {- value} [regexp -all -inline -line {^\s*wake_us\s*=\s*(.*?)\s*$} $text] {set value}]
    if {![llength $values]} {
        error "characterize: $what printed no wake_us"
    }
    if {[llength $values] > 1} {
        error "characterize: $what printed wake_us [llength $values] times, not once"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || ![finite $value]} {
        error "characterize: $what printed wake_us = '$value', not a finite number"
    }
    if {$value <= 0} {
        error "characterize: $what printed wake_us = $value, not a positive time"
    }
    if {$value >= $neverUs} {
        error "characterize: $what printed wake_us = $value, so the filter never woke within the run"
    }
    return [expr {1e-6 * $value}]
}

# Run the wake bench at the run's corner and read its wake time
# A measure that finds no crossing is left to the bench, which presets and
# checks its own. Any other error fails the run.
proc characterize::wake_time {header netlist root source dir} {
    file mkdir $dir
    write_spiceinit $dir
    set deck [write_wake_deck [file join $dir wake.sp] $header $netlist $root $source]
    run_spice $deck {(?i)^error:\s*measure\s.*:\s*out of interval$}
    set log [file rootname $deck].log
    return [read_wake [read_text $log "the wake run's log"] $log]
}

# Characterisation at one corner

proc characterize::run {header netlist root workDir corner parametersPath} {
    variable parameterNames
    variable codes
    set workDir [file normalize $workDir]
    file mkdir $workDir
    set conditions [read_conditions $header]
    dict set conditions corner $corner
    dict set conditions netlist $netlist

    # Show which integrator is characterised
    set capacitors [trim::count_extracted_capacitors $netlist]
    puts "characterize: $corner, process [dict get $conditions process], [dict get $conditions vdd] V,\
        [dict get $conditions temp] C, integrator with $capacitors extracted capacitors"

    # Run the blocks
    set capacitorQ [q_capacitor [file join $root spice biquad.spice]]
    foreach old [glob -nocomplain -directory $workDir ac_*.txt dc_*.txt] {
        file delete $old
    }
    write_spiceinit $workDir
    set deck [write_deck [file join $workDir blocks.sp] $header $netlist $capacitorQ $workDir]
    puts "characterize: block runs (G, node current, large signal, admittance at codes $codes)"
    run_spice $deck
    set blocks [analyse_blocks $workDir]
    set parameters [dict get $blocks parameters]
    set details [dict get $blocks details]
    puts [format "characterize: DC slope at zero %.4g S (ina) and %.4g S (inb), output conductance at 1 MHz %.4g S" \
        [dict get $details slope_ina] [dict get $details slope_inb] [dict get $details output_conductance]]
    puts [format "characterize: integrator C0 %.4g F, unit %.4g F, bank %.4g F + n %.4g F, inputs %.4g F (ina) %.4g F (inb), Cq %.4g F" \
        [dict get $details integrator_c0] [dict get $details integrator_unit] [dict get $details bank_fixed] \
        [dict get $details bank_unit] [dict get $details input_a] [dict get $details input_b] [dict get $details capacitor_q]]

    # Time the wake from pd at this corner
    puts "characterize: wake bench benches/wake.sp"
    dict set parameters wake_s [wake_time $header $netlist $root [file join $root benches wake.sp] [file join $workDir wake]]
    puts [format "characterize: wake from pd in %.4g us" [expr {1e6 * [dict get $parameters wake_s]}]]

    # Refer the filter's output offset to its input
    puts "characterize: noise-based offset of the filter"
    set outputMv [output_offset $header $netlist $root [file join $workDir offset]]
    dict set parameters vos1_sigma [input_offset $outputMv $parameters]
    puts [format "characterize: output offset sigma %.4f mV over a DC gain of %.4f" $outputMv [dc_gain $parameters]]

    write_parameters $parametersPath $parameters $conditions
    foreach name $parameterNames {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    return $parameters
}
