# Stand-in for ngspice in batch

# Answer as the mode asks, with the deck last on the command line
lassign $argv mode deck
switch -- $mode {
    error {
        puts "Error: unknown subckt: xint ina_p ina_n integrator"
    }
    crash {
        puts "Circuit: * deck"
        exit 3
    }
    ok {
        puts "Circuit: [file tail $deck]"
        puts "start-up folder $env(SPICE_USERINIT_DIR)"
    }
}
