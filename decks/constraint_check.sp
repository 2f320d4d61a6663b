* ustrip hand check of a timing check: {cell} {check}
* Every trial offset, and the reference where the check has one, is its own
* instance of the cell on one shared supply, so one transient judges them all.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

vdd supply 0 {vdd}
{circuit}

.control
set num_threads=1
tran {step} {stop} 0 {step}
let last = length(time) - 1
{measures}
.endc
.end
