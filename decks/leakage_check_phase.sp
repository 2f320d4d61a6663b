* ustrip hand check of leakage: {cell} state {when}, supply current long after its initial phase
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin} method=gear

vdd supply 0 {vdd}
vmeter supply rail 0
{sources}
xdut {ports} {cell}

.control
set num_threads=1
tran 1n {stop} 0 1u
echo "point = check"
meas tran m_current find i(vmeter) at={probe}
echo "current = $&m_current"
.endc
.end
