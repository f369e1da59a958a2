Capacitor units of the netlist at the corner for the model
.include @HEADER@

* one unit of each drawn size, driven by 1 V at 1 MHz
@UNITS@

.control
ac lin 1 1meg 1meg
@MEASURES@
.endc
.end
