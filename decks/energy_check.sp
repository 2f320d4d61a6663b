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
meas tran m_quiet avg i(vmeter) from={quiet_from} to={quiet_to}
meas tran m_charge integ i(vmeter) from={edge} to={stop}
meas tran m_delay trig v(n_{related}) val={input_level} {input_edge}=1 td={edge} targ v(n_{pin}) val={output_level} {output_edge}=1 td={edge}
echo "quiet = $&m_quiet"
echo "charge = $&m_charge"
echo "delay = $&m_delay"
.endc
.end
