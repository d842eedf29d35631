# Kit parameters and pseudo-noise wrappers

# Locate the kit's ngspice models
proc mismatch::locateKit {{folder ""}} {
    if {$folder ne ""} {
        return [file normalize $folder]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's model files cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# Read the lv devices' one-sigma mismatch parameters
proc mismatch::readParameters {path} {
    set text [readFile $path "mismatch model file"]
    set parameters {}
    foreach {- type name value} [regexp -all -inline -line -nocase \
            {^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "$path: sg13g2_lv_${type}_${name}_mm is not a number ($value)"
        }
        dict set parameters [string tolower $type] [string tolower $name] $value
    }
    foreach type {nmos pmos} {
        foreach name {delvto factuo dw dl} {
            if {![dict exists $parameters $type $name]} {
                error "$path holds no sg13g2_lv_${type}_${name}_mm"
            }
        }
    }
    return $parameters
}

# Read one kit device subcircuit and its parameter defaults
proc mismatch::readKitDevice {path model} {
    set text [readFile $path "device model file"]
    set body {}
    foreach line [split $text \n] {
        if {![llength $body] && ![regexp -nocase "^\\.subckt\\s+$model\\s" $line]} continue
        lappend body $line
        if {[regexp -nocase {^\.ends} $line]} break
    }
    if {![llength $body] || ![regexp -nocase {^\.ends} [lindex $body end]]} {
        error "$path holds no whole subcircuit $model"
    }
    set header [joinContinuations $body]
    set body [join $body \n]
    set defaults {}
    foreach token [lrange [tokenize [lindex $header 0]] 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $token -> name value]} {
            error "$path: cannot read parameter $token of $model"
        }
        dict set defaults [string tolower $name] $value
    }
    foreach name {w l m} {
        if {![dict exists $defaults $name]} {
            error "$path: subcircuit $model has no parameter $name"
        }
    }
    return [dict create text $body defaults $defaults folder [file dirname [file normalize $path]]]
}

# Rewrite a kit device as an instance of its wrapper
proc mismatch::wrapDevice {suffix entry scope} {
    variable devices
    set type [dict get $devices [dict get $entry model]]
    set parameters {}
    foreach word [dict get $entry parameters] {
        regexp {^([^=]+)=(.*)$} $word -> name value
        if {[string tolower $name] eq "m"} {
            set name mult
        }
        lappend parameters $name=$value
    }
    return [join [list [dict get $entry name] {*}[dict get $entry nodes] mismatch_$type$suffix {*}$parameters]]
}

# Check that each kit device names only the kit's parameters
proc mismatch::checkDeviceParameters {netlist kitDevices} {
    variable devices
    foreach entry [allEntries $netlist] {
        if {[dict get $entry kind] ne "instance" || ![dict exists $devices [dict get $entry model]]} continue
        set defaults [dict get $kitDevices [dict get $devices [dict get $entry model]] defaults]
        foreach word [dict get $entry parameters] {
            regexp {^([^=]+)=(.*)$} $word -> name value
            if {![dict exists $defaults [string tolower $name]]} {
                error "[where [dict get $entry card]]: [dict get $entry model] has no parameter $name"
            }
        }
    }
}

# Give the one-sigma voltage of a 1 Ohm resistor in 1 Hz
proc mismatch::unitNoise {} {
    variable boltzmann
    variable noiseKelvin
    return [expr {sqrt(4.0 * $boltzmann * $noiseKelvin)}]
}

# Write the wrapper that adds both pseudo-noise sources to one kit device
proc mismatch::wrapperText {type kitDevice parameters temperature {suffix ""} {kitModel ""}} {
    variable gateShift
    if {$kitModel eq ""} {
        set kitModel sg13_lv_$type
    }
    set defaults [dict get $kitDevice defaults]
    set declared {}
    set passed {}
    dict for {name value} $defaults {
        set own [expr {$name eq "m" ? "mult" : $name}]
        lappend declared $own=$value
        lappend passed $name={$own}
    }
    set unit [unitNoise]
    set delvto [dict get $parameters $type delvto]
    set factuo [dict get $parameters $type factuo]
    set dw [dict get $parameters $type dw]
    set dl [dict get $parameters $type dl]
    set shift [dict get $gateShift $type]
    # A longer drawn L lowers the current, so dl enters the current factor with a minus sign
    set text [list \
        ".subckt mismatch_$type$suffix d g s b [join $declared]" \
        ".param mm_area = {mult*w*l*1e12}" \
        ".param mm_sigma_vt = {$delvto/sqrt(mm_area)}" \
        ".param mm_sigma_beta = {sqrt($factuo*$factuo/mm_area + ($dw/w)*($dw/w) + ($dl/l)*($dl/l))}" \
        "rmm_vt mm_nvt0 0 1 dtemp=[expr {27.0 - $temperature}]" \
        "vmm_vt mm_nvt mm_nvt0 0" \
        "emm_vt g mm_gi mm_nvt 0 {[expr {-$shift}]*mm_sigma_vt/$unit}" \
        "rmm_beta mm_nbeta0 0 1 dtemp=[expr {27.0 - $temperature}]" \
        "vmm_beta mm_nbeta mm_nbeta0 0" \
        "vmm_sense d mm_di 0" \
        "bmm_beta d s i=i(vmm_sense)*{mm_sigma_beta/$unit}*v(mm_nbeta)" \
        "xdevice mm_di mm_gi s b $kitModel [join $passed]" \
        ".ends mismatch_$type$suffix"]
    return [join $text \n]
}

# Write a private copy of the kit device whose delvto and factuo step by one sigma on request
proc mismatch::shiftedDeviceText {type kitDevice parameters index} {
    set text [dict get $kitDevice text]
    set folder [dict get $kitDevice folder]
    set delvto [dict get $parameters $type delvto]
    set factuo [dict get $parameters $type factuo]
    regsub -nocase "^\\.subckt\\s+sg13_lv_$type" $text ".subckt mismatch_kit_$index" text
    regsub -nocase {\.ends[^\n]*$} $text ".ends mismatch_kit_$index" text
    regsub -all -line -nocase {^(\s*\.include\s+)(\S+)} $text "\\1$folder/\\2" text
    set vtCount [regsub -all -nocase {delvto\s*=\s*0\M} $text \
        "delvto={mm_step_vt_$index*$delvto/sqrt(m*l*w*1e12)}" text]
    set betaCount [regsub -all -nocase {factuo\s*=\s*1\M} $text \
        "factuo={1+mm_step_beta_$index*$factuo/sqrt(m*l*w*1e12)}" text]
    if {$vtCount == 0 || $betaCount == 0} {
        error "the kit's sg13_lv_$type subcircuit sets no delvto=0 or factuo=1 to shift"
    }
    return $text
}

# Build the augmented netlist text with its wrappers
proc mismatch::augmentedText {setup} {
    set wrappers {}
    foreach type {nmos pmos} {
        lappend wrappers [wrapperText $type [dict get $setup kitDevices $type] [dict get $setup parameters] \
            [dict get $setup header temperature]]
    }
    return [join [list {*}$wrappers [netlistText [dict get $setup netlist] {mismatch::wrapDevice ""}]] \n]
}
