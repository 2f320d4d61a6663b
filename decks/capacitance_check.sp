* ustrip hand check of pin capacitance: {cell} pin {pin}, one pulse, long window
* The pin is driven through a 0 V ammeter by a single pulse; the rising
* charge is taken over the first half and the falling charge over the second.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

vdd supply 0 {vdd}
vpin drive 0 pulse(0 {vdd} {delay} {ramp} {ramp} {width} {period})
vmeter drive n_{pin} 0
{sides}
xdut {ports} {cell}
{loads}

.control
set num_threads=1
tran {step} {stop} 0 {step}
echo "point = check"
meas tran m_up integ i(vmeter) from=0 to={half}
meas tran m_down integ i(vmeter) from={half} to={stop}
echo "up = $&m_up"
echo "down = $&m_down"
.endc
.end
