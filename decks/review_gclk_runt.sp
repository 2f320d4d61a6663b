* ustrip review case: {cell} GCLK runt near the GATE edges
* The circuit of the study deck tests/cases/review/gclk_runt.sp. Two instances
* share one clock: on the setup side GATE falls offset before CLK rises, on
* the hold side it rises offset after. Offsets are taken between the
* input-threshold crossings, and the peaks cover the CLK high phase.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}
.param ramp={ramp} rise={rise} fall={fall} offset=0

vdd supply 0 {vdd}
v_clk clk 0 pwl(0 0 'rise-{rise_share}*ramp' 0 'rise+(1-{rise_share})*ramp' {vdd} 'fall-{fall_share}*ramp' {vdd} 'fall+(1-{fall_share})*ramp' 0)

* hold side
v_hold_gate hold_gate 0 pwl(0 0 'rise+offset-{rise_share}*ramp' 0 'rise+offset+(1-{rise_share})*ramp' {vdd})
x_hold {hold_ports} {cell}
c_hold hold_gclk 0 {load}

* setup side
v_setup_gate setup_gate 0 pwl(0 {vdd} 'rise-offset-{fall_share}*ramp' {vdd} 'rise-offset+(1-{fall_share})*ramp' 0)
x_setup {setup_ports} {cell}
c_setup setup_gclk 0 {load}

* The study deck's 50 % crossings of GCLK are left out: they fail their
* measure wherever the gate holds, and a failed measure fails the run.
.control
set num_threads=1
set offsets = ( {offsets} )
set labels = ( {labels} )
foreach k {indices}
  alterparam offset = $offsets[$k]
  reset
  tran {step} {stop} 0 {step}
  meas tran m_hold_peak max v(hold_gclk) from={from} to={to}
  meas tran m_hold_end find v(hold_gclk) at={to}
  meas tran m_setup_peak max v(setup_gclk) from={from} to={to}
  meas tran m_setup_end find v(setup_gclk) at={to}
  echo "point = $labels[$k]"
  echo "offset = $offsets[$k]"
  echo "hold_peak = $&m_hold_peak"
  echo "hold_end = $&m_hold_end"
  echo "setup_peak = $&m_setup_peak"
  echo "setup_end = $&m_setup_end"
  destroy all
end
.endc
.end
