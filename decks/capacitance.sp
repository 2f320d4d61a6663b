* ustrip pin capacitance: {cell} pin {pin}, charge into the pin over the swing, over the ramp alone, and before and after the input threshold
* The falling edge's instance raises the pin first and lets the cell settle.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

{circuit}

.control
set num_threads=1
tran {step} {stop} 0 {step}
echo "point = {point}"
meas tran m_rise integ i(v_rise_{pin}) from={rise_from} to={rise_to}
meas tran m_fall integ i(v_fall_{pin}) from={fall_from} to={fall_to}
meas tran m_ramp_rise integ i(v_rise_{pin}) from={rise_ramp_from} to={rise_ramp_to}
meas tran m_ramp_fall integ i(v_fall_{pin}) from={fall_ramp_from} to={fall_ramp_to}
meas tran m_before_rise integ i(v_rise_{pin}) from={rise_from} to={rise_cross}
meas tran m_after_rise integ i(v_rise_{pin}) from={rise_cross} to={rise_to}
meas tran m_before_fall integ i(v_fall_{pin}) from={fall_from} to={fall_cross}
meas tran m_after_fall integ i(v_fall_{pin}) from={fall_cross} to={fall_to}
echo "charge_rise = $&m_rise"
echo "charge_fall = $&m_fall"
echo "ramp_charge_rise = $&m_ramp_rise"
echo "ramp_charge_fall = $&m_ramp_fall"
echo "before_charge_rise = $&m_before_rise"
echo "after_charge_rise = $&m_after_rise"
echo "before_charge_fall = $&m_before_fall"
echo "after_charge_fall = $&m_after_fall"
.endc
.end
