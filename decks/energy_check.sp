* ustrip hand check of internal energy: {cell} {arc}, one edge, long window
* The supply feeds the cell through a 0 V ammeter; its charge is integrated
* from the edge over a window several times longer than the delay runs use.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

vdd supply 0 {vdd}
vmeter supply rail 0
{sources}
xdut {ports} {cell}
cload n_{pin} 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
echo "point = check"
meas tran m_quiet avg i(vmeter) from=0 to={quiet}
meas tran m_charge integ i(vmeter) from={edge} to={stop}
echo "quiet = $&m_quiet"
echo "charge = $&m_charge"
.endc
.end
