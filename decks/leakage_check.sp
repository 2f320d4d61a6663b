* ustrip hand check of leakage: {cell} state {when}, supply current at the operating point
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

vdd supply 0 {vdd}
vmeter supply rail 0
{sources}
xdut {ports} {cell}

.control
set num_threads=1
op
echo "point = check"
let current = i(vmeter)
echo "current = $&current"
.endc
.end
