* ustrip hand check of pin capacitance: {cell} pin {pin}, one pulse, long window
* The pin is driven through a 0 V ammeter by a single pulse; the rising
* charge is taken over the first half and the falling charge over the second.
* The deck finds each crossing of the input threshold on the pin itself and
* splits the charge there.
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
meas tran m_cross_up when v(n_{pin})={threshold_rise} rise=1
meas tran m_cross_down when v(n_{pin})={threshold_fall} fall=1
meas tran m_up_before integ i(vmeter) from=0 to=$&m_cross_up
meas tran m_up_after integ i(vmeter) from=$&m_cross_up to={half}
meas tran m_down_before integ i(vmeter) from={half} to=$&m_cross_down
meas tran m_down_after integ i(vmeter) from=$&m_cross_down to={stop}
echo "up = $&m_up"
echo "down = $&m_down"
echo "up_before = $&m_up_before"
echo "up_after = $&m_up_after"
echo "down_before = $&m_down_before"
echo "down_after = $&m_down_after"
.endc
.end
